"""Cell build command and parameter checks"""

import subprocess
import sys
from pathlib import Path

import pytest

from jetsam import cell, units
from jetsam.pcells import jd_bias, jd_cml_latch

ROOT = Path(__file__).resolve().parent.parent


def run(*args, build):
    command = [sys.executable, "-m", "jetsam.cell", *args, "--build", str(build)]
    print("running", " ".join(command[2:]))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def written(build):
    return sorted(p.relative_to(build).as_posix() for p in build.rglob("*") if p.is_file())


# parsing

@pytest.mark.parametrize("text, value", [("200u", 200e-6), ("1.5k", 1500.0), ("12.0", 12.0), ("3meg", 3e6), ("-4m", -4e-3)])
def test_parse_values(text, value):
    assert units.parse(text, "x") == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "twelve", "12x", "1.2.3", "u200", "nan", "inf"])
def test_parse_refuses_garbled(text):
    with pytest.raises(units.ParameterError):
        units.parse(text, "x")


def test_parse_refuses_numbers_not_strings():
    with pytest.raises(units.ParameterError):
        units.parse(12.0, "w")


# latch limits, each with a case just inside and just past

def latch(**params):
    base = {"itail": "200u", "rload": "1.5k", "w": "12.0"}
    base.update(params)
    return jd_cml_latch.check(base)


def test_latch_defaults():
    sizes = latch()
    assert (sizes["ng_tail"], sizes["w_tail"], sizes["ng_pair"], sizes["finger"]) == (10, 20.0, 6, 2.0)
    assert sizes["l_load"] == pytest.approx(5.535, abs=0.005)


def test_latch_narrow_pair_limit():
    assert latch(w="0.3")["finger"] == pytest.approx(0.3)
    with pytest.raises(units.ParameterError):
        latch(w="0.295")


def test_latch_wide_pair_limit():
    assert latch(w="32")["ng_pair"] == 16
    with pytest.raises(units.ParameterError):
        latch(w="32.01")


def test_latch_width_off_grid():
    with pytest.raises(units.ParameterError, match="grid"):
        latch(w="2.003")


def test_latch_fingers_land_on_grid():
    sizes = latch(w="5")
    assert sizes["ng_pair"] == 4 and sizes["finger"] == pytest.approx(1.25)


def test_latch_tail_limits():
    assert latch(itail="800u", rload="0.7k")["ng_tail"] == 40
    with pytest.raises(units.ParameterError):
        latch(itail="820u", rload="0.7k")
    with pytest.raises(units.ParameterError, match="multiple"):
        latch(itail="210u")
    with pytest.raises(units.ParameterError, match="positive"):
        latch(itail="-200u")


def test_latch_swing_limit():
    assert latch(rload="3k", w="2.0")["l_load"] > 11
    with pytest.raises(units.ParameterError, match="swing"):
        latch(rload="3.005k")


def test_latch_load_too_short():
    with pytest.raises(units.ParameterError):
        latch(rload="150")


def test_bias_filter_limits():
    assert jd_bias.check({"rfilter": "4k"})["rlength"] == pytest.approx(7.51)
    with pytest.raises(units.ParameterError):
        jd_bias.check({"rfilter": "4.5k"})
    with pytest.raises(units.ParameterError):
        jd_bias.check({"rfilter": "-1k"})


# the command

def test_build_example_variant(tmp_path):
    result = run("jd_cml_latch_x1", "--itail", "200u", "--rload", "3k", "--w", "2.0", "--name", "jd_cml_latch_w2", build=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert written(tmp_path) == ["cdl/jd_cml_latch_w2.cdl", "gds/jd_cml_latch_w2.gds", "lef/jd_cml_latch_w2.lef"]
    cdl = (tmp_path / "cdl" / "jd_cml_latch_w2.cdl").read_text()
    assert ".subckt jd_cml_latch_w2 D DN CK CKN Q QN VBN VDD VSS" in cdl
    assert "w=2u l=0.13u ng=1" in cdl and "{" not in cdl


@pytest.mark.parametrize("args, says", [
    (["jd_cml_latch_x1", "--itail=-200u"], "positive"),
    (["jd_cml_latch_x1", "--w", "twelve"], "not a number"),
    (["jd_cml_latch_x1", "--w", "0.1"], "outside"),
    (["jd_cml_latch_x1", "--rfilter", "4k"], "takes no"),
    (["jd_nokit_cell"], "unknown cell"),
])
def test_build_refuses_and_writes_nothing(tmp_path, args, says):
    result = run(*args, build=tmp_path)
    print(result.stdout)
    assert result.returncode == 2
    assert says in result.stdout
    assert written(tmp_path) == []


def test_build_function_refuses_unknown_cell(tmp_path):
    with pytest.raises(cell.BuildError):
        cell.build("jd_nokit_cell", build_dir=tmp_path)


# legal parameter sets, from the narrowest pair to the widest tail, each a cell that keeps to the template

@pytest.mark.parametrize("args", [
    ["--w", "0.3"],
    ["--w", "2.0", "--rload", "3k"],
    ["--w", "5"],
    ["--w", "32"],
    ["--itail", "20u", "--rload", "1k"],
    ["--itail", "800u", "--rload", "0.7k"],
])
def test_legal_variants_keep_the_template(tmp_path, args):
    from jetsam import template_check

    result = run("jd_cml_latch_x1", *args, "--name", "variant", build=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    findings = template_check.check(tmp_path / "gds" / "variant.gds", tmp_path / "lef" / "variant.lef", cell="variant")
    failed = [(rule, message) for rule, ok, message in findings if not ok]
    print(f"{len(findings)} findings, {len(failed)} failed")
    assert findings and not failed
