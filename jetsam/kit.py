"""IHP SG13G2 kit access"""

import contextlib
import io
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
TECH = "sg13g2"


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


def device_library():
    """Load SG13_dev into this process once and return it"""
    lib = db.Library.library_by_name("SG13_dev")
    if lib is not None:
        return lib

    # register the technology before the PCell code asks for it
    base = klayout_dir()
    for sub in ("python", "python/pycell4klayout-api/source/python"):
        entry = str(base / sub)
        if entry not in sys.path:
            sys.path.append(entry)
    if not db.Technology.has_technology(TECH):
        tech = db.Technology.create_technology(TECH)
        tech.load(str(base / "tech" / "sg13g2.lyt"))

    # the kit's loader prints its library list on import
    with contextlib.redirect_stdout(io.StringIO()):
        import sg13g2_pycell_lib  # noqa: F401

    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise KitError("the kit's SG13_dev PCell library did not load")
    return lib
