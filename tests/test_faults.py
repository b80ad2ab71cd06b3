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
    done = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True, timeout=600)
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    return done


def planted(tmp_path, fault):
    """A copy of the sources with the fault applied, and nothing built"""
    copy = tmp_path / "tree"
    for folder in ("jetsam", "schematics"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        print(f"applying {fault}.patch")
        patched = run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{fault}.patch")], copy)
        assert patched.returncode == 0
        assert "offset" not in patched.stdout and "fuzz" not in patched.stdout
    return copy


def template_check(copy):
    """Rules that the copy's template check fails on the copy's jd_bias"""
    checked = run([sys.executable, "-m", "jetsam.template_check", "build/gds/jd_bias.gds", "build/lef/jd_bias.lef",
                   "--cell", "jd_bias"], copy)
    results = RESULT.findall(checked.stdout)
    failed = {name for verdict, name in results if verdict == "FAIL"}
    print(f"failed rules: {', '.join(sorted(failed)) or 'none'}")
    assert results
    return checked.returncode, failed


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_patch_is_marked_and_applies_exactly(patch):
    print(f"head of {patch}, and a dry run on the tree")
    assert "deliberate test bug" in (FAULTS / patch).read_text().splitlines()[0].lower()
    dry = run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(FAULTS / patch)], ROOT)
    assert dry.returncode == 0
    assert "offset" not in dry.stdout and "fuzz" not in dry.stdout


@pytest.mark.parametrize("fault, code, rules", [
    (None, 0, set()),
    ("bias_track_one_track_up", 1, {"bias", "pins", "keepout", "metals"}),
])
def test_template_check_catches_fault(tmp_path, fault, code, rules):
    copy = planted(tmp_path, fault)

    # build every view the check reads from the copy's own sources
    print("building jd_bias in the copy")
    built = run([sys.executable, "-m", "jetsam.cell", "jd_bias", "--build", "build"], copy)
    assert built.returncode == 0

    assert template_check(copy) == (code, rules)


def test_build_refuses_bias_on_vdd_rail(tmp_path):
    copy = planted(tmp_path, "bias_on_vdd_rail")

    # The moved track puts the VBN pin inside the VDD pin on the shadow, a short the LEF writer refuses.
    print("building jd_bias in the copy")
    refused = run([sys.executable, "-m", "jetsam.cell", "jd_bias", "--build", "build"], copy)
    assert refused.returncode == 2
    assert "carries several names: VBN, VDD" in refused.stdout
    assert not (copy / "build").exists()
