"""Module boundaries"""

import os
import subprocess
import sys

import pytest

GENERATORS = ("jetsam.pcells", "jetsam.cells", "jetsam.cell", "jetsam.kit")


@pytest.mark.parametrize("module", ["jetsam.template_check", "jetsam.lef", "jetsam.ports", "jetsam.layers", "jetsam",
                                    "jetsam.measure", "jetsam.crosscheck", "jetsam.netcap"])
def test_checks_load_without_the_generators(module):
    print(f"import {module}")
    probe = (f"import sys, {module}; "
             f"print(' '.join(sorted(m for m in sys.modules if m.startswith({GENERATORS!r}))))")
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    result = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, timeout=120, env=environment)
    print(f"  generator modules loaded: {result.stdout.strip() or 'none'}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == ""


def test_probe_sees_a_generator_import():
    print("the probe itself: importing jetsam.cell loads the generators")
    probe = (f"import sys, jetsam.cell; "
             f"print(' '.join(sorted(m for m in sys.modules if m.startswith({GENERATORS!r}))))")
    result = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "jetsam.pcells" in result.stdout.split()
