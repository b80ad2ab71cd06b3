"""IHP SG13G2 kit access"""

import contextlib
import importlib
import io
import os
import sys
import tempfile
import threading
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
TECH = "sg13g2"
DEVICE_LIBRARY = "SG13_dev"
LOADER = "sg13g2_pycell_lib"

# tempfile.tempdir and sys.stdout are shared by the whole process
_loading = threading.RLock()


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"no {KIT} kit under {root}")
    return path


def klayout_dir():
    return kit_root() / "libs.tech" / "klayout"


def xschem_dir():
    return kit_root() / "libs.tech" / "xschem"


def _failure(module, folders, how, printed):
    printed = printed.strip()
    said = f"and printed:\n{printed}" if printed else "and printed nothing"
    where = ", ".join(str(folder) for folder in folders)
    return f"importing {module} from {where} {how} {said}"


def load_module(folders, module):
    """Import module from folders in a private temporary folder and return what it printed"""
    folders = [str(folder) for folder in folders]
    with _loading:
        for folder in folders:
            if folder not in sys.path:
                sys.path.append(folder)

        # a module left in sys.modules would make the import do nothing
        sys.modules.pop(module, None)

        # Give the load a folder of its own, because the kit writes fixed file names into the shared one.
        # The kit prints its errors and calls sys.exit, so catch both and raise them as KitError.
        printed = io.StringIO()
        with tempfile.TemporaryDirectory(prefix="jetsam-kit-") as private:
            previous = tempfile.tempdir
            tempfile.tempdir = private
            try:
                with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
                    importlib.import_module(module)
            except SystemExit as stop:
                how = f"called sys.exit({stop.code!r})"
                raise KitError(_failure(module, folders, how, printed.getvalue())) from stop
            except Exception as error:
                how = f"raised {type(error).__name__}: {error}"
                raise KitError(_failure(module, folders, how, printed.getvalue())) from error
            finally:
                tempfile.tempdir = previous
        return printed.getvalue()


def device_library():
    """Load SG13_dev into this process once and return it"""
    with _loading:
        lib = db.Library.library_by_name(DEVICE_LIBRARY)
        if lib is not None:
            return lib

        # register the technology before the PCell code asks for it
        base = klayout_dir()
        if not db.Technology.has_technology(TECH):
            tech = db.Technology.create_technology(TECH)
            tech.load(str(base / "tech" / "sg13g2.lyt"))

        load_module([base / "python", base / "python/pycell4klayout-api/source/python"], LOADER)

        lib = db.Library.library_by_name(DEVICE_LIBRARY)
        if lib is None:
            raise KitError(f"the kit's {DEVICE_LIBRARY} PCell library did not load")
        return lib
