"""Cell build command and parameter checks"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from jetsam import cell, units
from jetsam.cells import CELLS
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
    assert latch(w="0.75")["finger"] == pytest.approx(0.75)
    with pytest.raises(units.ParameterError):
        latch(w="0.745")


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


def test_latch_zero_tail_and_load():
    with pytest.raises(units.ParameterError, match="positive"):
        latch(itail="0")
    with pytest.raises(units.ParameterError, match="positive"):
        latch(rload="0")


def test_latch_load_least_length():
    assert latch(rload="199")["l_load"] == pytest.approx(0.5)
    with pytest.raises(units.ParameterError, match="0.5 um minimum"):
        latch(rload="198")


def test_bias_filter_limits():
    assert jd_bias.check({"rfilter": "4k"})["rlength"] == pytest.approx(7.51)
    with pytest.raises(units.ParameterError):
        jd_bias.check({"rfilter": "4.5k"})
    with pytest.raises(units.ParameterError):
        jd_bias.check({"rfilter": "-1k"})
    with pytest.raises(units.ParameterError, match="positive"):
        jd_bias.check({"rfilter": "0"})


def test_bias_filter_longest():
    assert jd_bias.check({"rfilter": "4.25k"})["rlength"] == pytest.approx(8.0)
    with pytest.raises(units.ParameterError, match="more than"):
        jd_bias.check({"rfilter": "4.26k"})


def test_bias_filter_least_length():
    assert jd_bias.check({"rfilter": "396"})["rlength"] == pytest.approx(0.5)
    with pytest.raises(units.ParameterError, match="0.5 um minimum"):
        jd_bias.check({"rfilter": "395"})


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
    (["jd_cml_latch_x1", "--itail", "0"], "positive"),
    (["jd_cml_latch_x1", "--rload", "0"], "positive"),
    (["jd_cml_latch_x1", "--w", "twelve"], "not a number"),
    (["jd_cml_latch_x1", "--w", "0.1"], "outside"),
    (["jd_cml_latch_x1", "--rfilter", "4k"], "takes no"),
    (["jd_bias", "--rfilter", "4.26k"], "more than"),
    (["jd_nokit_cell"], "unknown cell"),
    (["jd_cml_latch_x1", "--name", "bad name"], "not a legal cell name"),
    (["jd_cml_latch_x1", "--name", "../../escaped"], "not a legal cell name"),
    (["jd_cml_latch_x1", "--name", "2latch"], "not a legal cell name"),
    (["jd_cml_latch_x1", "--name", ""], "not a legal cell name"),
    (["jd_cml_latch_x1", "--views", "gds,pdf"], "unknown views"),
    (["jd_cml_latch_x1", "--views", "gds,,lef"], "unknown views"),
    (["jd_cml_latch_x1", "--views", ""], "unknown views"),
])
def test_build_refuses_and_writes_nothing(tmp_path, args, says):
    build = tmp_path / "a" / "b" / "build"
    result = run(*args, build=build)
    print(result.stdout)
    assert result.returncode == 2
    assert says in result.stdout
    assert not build.exists() or written(build) == []
    assert written(tmp_path) == []


def test_build_takes_a_legal_name(tmp_path):
    result = run("jd_bias", "--name", "jd_bias_probe_2", "--views", "gds", build=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert written(tmp_path) == ["gds/jd_bias_probe_2.gds"]


# the Python API

def test_api_example(tmp_path):
    from jetsam import CmlLatch

    print("CmlLatch(itail=\"200u\", rload=\"3k\", w=\"2.0\")")
    built = CmlLatch(itail="200u", rload="3k", w="2.0")
    assert str(built) == 'CmlLatch(itail="200u", rload="3k", w="2.0")'
    assert repr(built) == str(built)
    assert built.params == {"itail": "200u", "rload": "3k", "w": "2.0"}
    assert built.sizes["ng_pair"] == 1 and built.sizes["finger"] == pytest.approx(2.0)
    assert built.cell.name == built.name == "jd_cml_latch_x1"
    assert not built.cell.bbox().empty()

    paths = built.write(tmp_path)
    assert sorted(path.name for path in paths.values()) == ["jd_cml_latch_x1.cdl", "jd_cml_latch_x1.gds", "jd_cml_latch_x1.lef"]
    assert written(tmp_path) == ["jd_cml_latch_x1.cdl", "jd_cml_latch_x1.gds", "jd_cml_latch_x1.lef"]
    assert "w=2u l=0.13u ng=1" in paths["cdl"].read_text()
    assert "MACRO jd_cml_latch_x1" in paths["lef"].read_text()


def test_api_defaults_and_names(tmp_path):
    from jetsam import Bias, CmlLatch

    print("Bias() and a named CmlLatch")
    bias = Bias()
    assert str(bias) == 'Bias(rfilter="4k")' and bias.name == "jd_bias"
    assert bias.size() == (4.8, 15.12)
    latch = CmlLatch(w="8.0", name="jd_cml_latch_w8")
    assert str(latch) == 'CmlLatch(itail="200u", rload="1.5k", w="8.0")'
    assert latch.write(tmp_path, views=("lef",))["lef"].name == "jd_cml_latch_w8.lef"
    assert written(tmp_path) == ["jd_cml_latch_w8.lef"]


@pytest.mark.parametrize("params, flags", [
    ({"itail": "-200u"}, ["--itail=-200u"]),
    ({"itail": "210u"}, ["--itail", "210u"]),
    ({"w": "twelve"}, ["--w", "twelve"]),
    ({"rload": "3.005k"}, ["--rload", "3.005k"]),
    ({"name": "bad name"}, ["--name", "bad name"]),
])
def test_api_refuses_with_the_command_message(tmp_path, params, flags):
    from jetsam import CmlLatch

    print(f"CmlLatch({params}) against jetsam.cell {' '.join(flags)}")
    with pytest.raises((units.ParameterError, cell.BuildError)) as error:
        CmlLatch(**params)
    result = run("jd_cml_latch_x1", *flags, build=tmp_path)
    print(f"  raised: {error.value}")
    print(f"  printed: {result.stdout.strip().splitlines()[-1]}")
    assert result.returncode == 2
    assert f"jetsam.cell: error: {error.value}" in result.stdout.splitlines()


def test_api_refuses_unknown_parameter_and_views(tmp_path):
    from jetsam import Bias, CmlLatch

    print("unknown parameter, unknown view")
    with pytest.raises(units.ParameterError, match="takes no rfilter"):
        CmlLatch(rfilter="4k")
    with pytest.raises(units.ParameterError, match="must be given as a string"):
        Bias(rfilter=4000)
    with pytest.raises(cell.BuildError, match="unknown views"):
        Bias().write(tmp_path, views=("gds", "pdf"))
    assert written(tmp_path) == []


def test_package_imports_from_any_folder(tmp_path):
    print("import jetsam from a folder outside the project, as an installed package")
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    result = subprocess.run([sys.executable, "-c", "from jetsam import Bias, CmlLatch; import jetsam; print(jetsam.__file__)"],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert Path(result.stdout.strip()).parent == ROOT / "jetsam"


def test_build_function_refuses_unknown_cell(tmp_path):
    with pytest.raises(cell.BuildError):
        cell.build("jd_nokit_cell", build_dir=tmp_path)


# legal parameter sets, from the narrowest pair to the widest tail, each a cell that keeps to the template

@pytest.mark.parametrize("library_cell, args", [
    ("jd_cml_latch_x1", ["--w", "0.75"]),
    ("jd_cml_latch_x1", ["--w", "2.0", "--rload", "3k"]),
    ("jd_cml_latch_x1", ["--w", "5"]),
    ("jd_cml_latch_x1", ["--w", "32"]),
    ("jd_cml_latch_x1", ["--itail", "20u", "--rload", "1k"]),
    ("jd_cml_latch_x1", ["--itail", "800u", "--rload", "0.7k"]),
    ("jd_cml_latch_x1", ["--rload", "199"]),
    ("jd_bias", ["--rfilter", "396"]),
    ("jd_bias", ["--rfilter", "4.25k"]),
    ("jd_schm_cmos", ["--wp", "4.0"]),
    ("jd_schm_cmos", ["--wp", "24.0"]),
    ("jd_schm_bicmos", ["--wp", "4.0", "--nx", "1"]),
    ("jd_schm_bicmos", ["--wp", "24.0", "--nx", "4"]),
])
def test_legal_variants_keep_the_template(tmp_path, library_cell, args):
    from jetsam import template_check
    from jetsam.ports import PORTS

    result = run(library_cell, *args, "--name", "variant", build=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    findings = template_check.check(tmp_path / "gds" / "variant.gds", tmp_path / "lef" / "variant.lef", cell="variant",
                                    ports=PORTS[library_cell])
    failed = [(rule, message) for rule, ok, message in findings if not ok]
    print(f"{len(findings)} findings, {len(failed)} failed")
    assert findings and not failed


# legal parameter sets that stress a floorplan, each clean in the kit's DRC and LVS

VARIANTS = {
    "narrowest pair": ("jd_cml_latch_x1", ["--w", "0.75"]),
    "narrow example": ("jd_cml_latch_x1", ["--itail", "200u", "--rload", "3k", "--w", "2.0"]),
    "two fingers a device": ("jd_cml_latch_x1", ["--w", "3.0"]),
    "odd tail": ("jd_cml_latch_x1", ["--itail", "100u", "--rload", "3k"]),
    "one-finger tail": ("jd_cml_latch_x1", ["--itail", "20u", "--rload", "20k"]),
    "narrow Schmitt shunts, one emitter": ("jd_schm_bicmos", ["--wp", "4.0", "--nx", "1"]),
    "wide Schmitt shunts, four emitters": ("jd_schm_bicmos", ["--wp", "24.0", "--nx", "4"]),
    "odd Schmitt output": ("jd_schm_cmos", ["--wp", "10.3"]),
}


@pytest.fixture(scope="module")
def signed_variants(tmp_path_factory):
    """Build each variant beside the library's other cells and the slice, and run signoff's DRC and LVS on all of them
    at once"""
    folder = tmp_path_factory.mktemp("variants")
    runs = {}
    for name, (varied, args) in VARIANTS.items():
        build = folder / name.replace(" ", "-").replace(",", "")
        for library_cell in CELLS:
            extra = args if library_cell == varied else []
            result = run(library_cell, *extra, build=build)
            assert result.returncode == 0, result.stderr

        # the slice too, which signoff's configuration lists, from the library's own parameter sets
        sliced = subprocess.run([sys.executable, "-m", "jetsam.block", "refdiv", "--views-only", "--build", str(build)],
                                cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert sliced.returncode == 0, sliced.stdout + sliced.stderr
        command = ["signoff", "run", "signoff/jetsam.toml", "-D", f"build={build}", "--only", "drc,lvs",
                   "--out", str(build / "signoff")]
        print(f"{name}: {' '.join(command)}")
        runs[name] = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return {name: (process.communicate(timeout=900)[0], process.returncode) for name, process in runs.items()}


@pytest.mark.parametrize("name", list(VARIANTS))
def test_variant_drc_and_lvs(signed_variants, name):
    output, returncode = signed_variants[name]
    print(output)
    assert returncode == 0
    for check_name in ("drc", "lvs"):
        assert any(line.startswith("PASS") and line.split()[1] == check_name for line in output.splitlines())
