"""Kit loading tests"""

import subprocess
import sys
import tempfile
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jetsam import kit

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 4
LOADS = 20
TIMEOUT = 300
FAKE = "jetsam_"
LOAD = "from jetsam import kit; kit.device_library(); print('loaded')"


def load_in_new_process(code=LOAD):
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)


def fake_module(folder, name, body):
    (folder / f"{name}.py").write_text(textwrap.dedent(body))
    return name


@pytest.fixture
def isolated(monkeypatch):
    """Give sys.path back as it was and forget the fake modules after each test"""
    monkeypatch.setattr(sys, "path", list(sys.path))
    yield
    for name in [name for name in sys.modules if name.startswith(FAKE)]:
        del sys.modules[name]


# parallel processes

def test_parallel_loads_all_succeed():
    started = time.monotonic()
    first = load_in_new_process()
    print(f"one load: {time.monotonic() - started:.2f} s, exit {first.returncode}")
    assert first.returncode == 0 and "loaded" in first.stdout, first.stdout + first.stderr

    def worker(number):
        failures = []
        for load in range(1, LOADS + 1):
            done = load_in_new_process()
            if done.returncode != 0 or "loaded" not in done.stdout:
                failures.append(f"worker {number} load {load}: exit {done.returncode}\n{done.stdout}{done.stderr}")
        print(f"worker {number}: {LOADS - len(failures)} of {LOADS} loads succeeded")
        return failures

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        failures = [failure for found in pool.map(worker, range(1, WORKERS + 1)) for failure in found]
    print(f"{WORKERS} x {LOADS} loads: {time.monotonic() - started:.1f} s, {len(failures)} failed")
    assert not failures, "\n".join(failures)


def test_library_loads_again_after_it_is_deleted():
    code = ("from jetsam import kit; first = kit.device_library(); first.delete(); "
            "again = kit.device_library(); print('cells', len(again.layout().pcell_names()))")
    done = load_in_new_process(code)
    print(done.stdout.strip() or f"exit {done.returncode}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert int(done.stdout.split()[-1]) > 0


# failed loads

def test_load_that_exits_raises_with_its_text(tmp_path, isolated):
    trace = "Traceback (most recent call last):\n  File \"probe_code.py\", line 7\nNameError: name 'probe' is not defined"
    name = fake_module(tmp_path, "jetsam_failing_loader", f"""\
        import sys
        print({trace!r})
        sys.exit(1)
        """)
    previous = tempfile.tempdir
    with pytest.raises(kit.KitError) as caught:
        kit.load_module([tmp_path], name)
    print(caught.value)
    assert trace in str(caught.value)
    assert "jetsam_failing_loader" in str(caught.value) and "sys.exit(1)" in str(caught.value)
    assert tempfile.tempdir == previous


def test_load_that_raises_names_the_error(tmp_path, isolated):
    name = fake_module(tmp_path, "jetsam_raising_loader", """\
        import sys
        print("half loaded", file=sys.stderr)
        raise ValueError("no such layer")
        """)
    with pytest.raises(kit.KitError) as caught:
        kit.load_module([tmp_path], name)
    print(caught.value)
    assert "ValueError: no such layer" in str(caught.value)
    assert "half loaded" in str(caught.value)


def test_silent_exit_says_nothing_was_printed(tmp_path, isolated):
    name = fake_module(tmp_path, "jetsam_silent_loader", """\
        import sys
        sys.exit(1)
        """)
    with pytest.raises(kit.KitError) as caught:
        kit.load_module([tmp_path], name)
    print(caught.value)
    assert "jetsam_silent_loader" in str(caught.value)
    assert "printed nothing" in str(caught.value)


# private temporary folder

def test_load_uses_a_private_folder(tmp_path, isolated, monkeypatch):
    system = tmp_path / "system"
    system.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(system))
    name = fake_module(tmp_path, "jetsam_folder_probe", """\
        import os
        import tempfile
        SEEN = tempfile.gettempdir()
        with open(os.path.join(SEEN, "via_stack_code_pre.py"), "w") as scratch:
            scratch.write("")
        print("loading in", SEEN)
        """)
    printed = kit.load_module([tmp_path], name)
    seen = Path(sys.modules[name].SEEN)
    print(f"loaded in {seen}")
    assert printed.strip() == f"loading in {seen}"
    assert seen.parent == system and seen.name.startswith("jetsam-kit-")
    assert not seen.exists()
    assert list(system.iterdir()) == []
    assert tempfile.tempdir == str(system)


def test_load_runs_a_cached_module_again(tmp_path, isolated):
    runs = tmp_path / "runs"
    name = fake_module(tmp_path, "jetsam_counting_loader", f"""\
        with open({str(runs)!r}, "a") as log:
            log.write("run\\n")
        """)
    for load in (1, 2):
        kit.load_module([tmp_path], name)
        print(f"load {load}: module ran {runs.read_text().count('run')} times")
    assert runs.read_text().count("run") == 2
