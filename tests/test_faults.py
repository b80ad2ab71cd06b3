"""Planted fault tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
RESULT = re.compile(r"^\s*(PASS|FAIL) (\w+):", re.MULTILINE)

def run(command, copy):
    """Run in the copy, with nothing on PYTHONPATH that could bring in the original tree"""
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    done = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True)
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    return done


@pytest.mark.parametrize("fault, code, rule", [
    (None, 0, None),
    ("bias_on_vdd_rail", 1, "bias"),
])
def test_template_check_catches_fault(tmp_path, fault, code, rule):
    copy = tmp_path / "tree"
    for folder in ("jetsam", "schematics"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))

    # build with the copy's code
    print("building jd_bias in the copy")
    built = run([sys.executable, "-m", "jetsam.cell", "jd_bias", "--build", "build"], copy)
    assert built.returncode == 0

    # plant the fault and redraw the layout alone, as signoff's faults check does
    if fault:
        print(f"applying {fault}.patch")
        patched = run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{fault}.patch")], copy)
        assert patched.returncode == 0
        print("redrawing jd_bias with the fault")
        built = run([sys.executable, "-m", "jetsam.cell", "jd_bias", "--build", "build", "--views", "gds"], copy)
        assert built.returncode == 0

        # The moved track puts the VBN pin inside the VDD pin on the shadow, a short the LEF writer refuses.
        refused = run([sys.executable, "-m", "jetsam.cell", "jd_bias", "--build", "refused", "--views", "lef"], copy)
        assert refused.returncode == 2
        assert "VBN, VDD" in refused.stdout

    # check with the copy's checker
    print("checking jd_bias")
    checked = run([sys.executable, "-m", "jetsam.template_check", "build/gds/jd_bias.gds", "build/lef/jd_bias.lef",
                   "--cell", "jd_bias"], copy)
    results = RESULT.findall(checked.stdout)
    failed = {name for verdict, name in results if verdict == "FAIL"}
    print(f"failed rules: {', '.join(sorted(failed)) or 'none'}")
    assert results
    assert checked.returncode == code
    if rule is None:
        assert failed == set()
    else:
        assert rule in failed
