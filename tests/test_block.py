"""Slice build, its schematic, pins, rails and template rules"""

import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import pytest

from jetsam import block, slices, template, units
from jetsam.slices import REFDIV, Placement

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "doc" / "datasheets" / "runs"

# the slice's pins, as the architecture's pin table lists them
ARCHITECTURE_PINS = ("REFIN", "IREF", "DIV", "CKS", "VDD", "VSS")


def placed(layout, instance):
    return next(cell for cell in layout.cells if cell.instance == instance)


def rewired(layout, instance, **nets):
    """The slice with one placement's ports moved to other nets"""
    cells = tuple(dataclasses.replace(cell, nets=dict(cell.nets, **nets)) if cell.instance == instance else cell
                  for cell in layout.cells)
    return dataclasses.replace(layout, cells=cells)


@pytest.fixture
def slice_text():
    print("netlisting schematics/jd_refdiv_slice.sch with xschem")
    from jetsam import cell

    return cell.xschem_netlist(ROOT / "schematics" / "jd_refdiv_slice.sch", REFDIV.name)


# the cell list against the architecture

def test_pins_are_the_architectures():
    print("slice ports:", [port for port, _, _ in REFDIV.ports])
    assert tuple(port for port, _, _ in REFDIV.ports) == ARCHITECTURE_PINS


def test_cells_run_left_to_right_as_the_architecture_lists_them():
    # jd_slice_end is not drawn yet, and two latches stand in for jd_cml_div2
    order = [cell.cell for cell in REFDIV.cells]
    print("order:", order)
    assert order == ["jd_bias", "jd_schm_bicmos", "jd_s2d", "jd_cml_buf_x1", "jd_cml_latch_x1", "jd_cml_latch_x1",
                     "jd_cml2cmos"]


def test_cks_leaves_ahead_of_s2d_and_its_outputs_carry_one_load_each():
    print("CKS is the Schmitt output and jd_s2d's input; Y and YN each reach one buffer input")
    assert placed(REFDIV, "xschm").nets["Y"] == "CKS" == placed(REFDIV, "xs2d").nets["A"]
    assert REFDIV.instances_on("SQ") == [("xs2d", "jd_s2d", "Y"), ("xbuf", "jd_cml_buf_x1", "A")]
    assert REFDIV.instances_on("SQN") == [("xs2d", "jd_s2d", "YN"), ("xbuf", "jd_cml_buf_x1", "AN")]


def test_slave_opens_on_the_rising_edge_of_cks():
    # The buffer's Y follows CKS, so the slave, whose output DIV follows, is clocked by Y.
    print("buffer Y on the slave's CK, on the master's CKN; feedback crossed")
    assert placed(REFDIV, "xbuf").nets["Y"] == "CK"
    assert placed(REFDIV, "xslave").nets["CK"] == "CK" and placed(REFDIV, "xmaster").nets["CKN"] == "CK"
    assert placed(REFDIV, "xmaster").nets["D"] == placed(REFDIV, "xslave").nets["QN"]
    assert placed(REFDIV, "xconv").nets["A"] == placed(REFDIV, "xslave").nets["Q"]


# the schematic against the cell list

def test_schematic_agrees_with_the_cell_list(slice_text):
    ports, instances = block.schematic_instances(slice_text, REFDIV.name)
    print(ports, instances)
    block.compare_schematic(REFDIV, ports, instances)


@pytest.mark.parametrize("change, words", [
    (lambda layout: rewired(layout, "xslave", CK="CKN", CKN="CK"), "wired differently"),
    (lambda layout: rewired(layout, "xconv", A="SN", AN="S"), "wired differently"),
    (lambda layout: dataclasses.replace(layout, cells=layout.cells[:-1]), "lacks"),
    (lambda layout: dataclasses.replace(layout, cells=layout.cells + (Placement("xextra", "jd_s2d", {}),)), "lacks"),
    (lambda layout: dataclasses.replace(layout, cells=tuple(
        dataclasses.replace(cell, cell="jd_cml_buf_x1") if cell.instance == "xconv" else cell
        for cell in layout.cells)), "is jd_cml2cmos in the schematic"),
    (lambda layout: dataclasses.replace(layout, ports=layout.ports[:3] + layout.ports[4:]), "has ports"),
])
def test_schematic_and_cell_list_that_disagree_fail(slice_text, change, words):
    ports, instances = block.schematic_instances(slice_text, REFDIV.name)
    with pytest.raises(block.SliceError) as error:
        block.compare_schematic(change(REFDIV), ports, instances)
    print(error.value)
    assert words in str(error.value)


def test_schematic_holding_a_device_fails():
    text = ".subckt jd_refdiv_slice REFIN IREF DIV CKS VDD VSS\nR1 REFIN CKS 1k\n.ends\n"
    with pytest.raises(block.SliceError, match="not a cell instance"):
        block.schematic_instances(text, REFDIV.name)


def test_netlist_without_the_slice_fails():
    with pytest.raises(block.SliceError, match="no .subckt jd_refdiv_slice"):
        block.schematic_instances(".subckt other A B\n.ends\n", REFDIV.name)


# the build

@pytest.fixture
def broken(monkeypatch):
    """A slice key whose layout the test chooses"""
    def install(layout, trunks=None):
        monkeypatch.setitem(slices.SLICES, "broken", layout)
        monkeypatch.setitem(block.TRUNKS, "broken", trunks or block.TRUNKS["refdiv"])
        return type("BrokenSlice", (block.BuiltSlice,), {"key": "broken"})
    return install


def test_a_cell_missing_from_the_library_fails_clearly(broken):
    layout = dataclasses.replace(REFDIV, cells=REFDIV.cells[:4] + (
        Placement("xdiv", "jd_cml_div2", dict(CK="CK", CKN="CKN", Q="S", QN="SN", VBN="VBN", VDD="VDD", VSS="VSS")),)
        + REFDIV.cells[6:])
    with pytest.raises(block.SliceError) as error:
        broken(layout)()
    print(error.value)
    assert "jd_cml_div2, which is not built yet" in str(error.value)


def test_a_port_no_cell_pin_carries_fails(broken):
    layout = dataclasses.replace(REFDIV, ports=REFDIV.ports + (("DIVN", "OUTPUT", "SIGNAL"),))
    with pytest.raises(block.SliceError) as error:
        broken(layout)()
    print(error.value)
    assert "no cell pin carries the slice port DIVN" in str(error.value)


def test_a_joined_net_without_a_trunk_fails(broken):
    trunks = {net: trunk for net, trunk in block.TRUNKS["refdiv"].items() if net != "MN"}
    with pytest.raises(block.SliceError) as error:
        broken(REFDIV, trunks)()
    print(error.value)
    assert "net MN joins 2 cells but has no trunk" in str(error.value)


def test_trunks_too_close_fail(broken):
    trunks = dict(block.TRUNKS["refdiv"], MN=block.Trunk(block.TRUNKS["refdiv"]["M"].y - 0.40))
    with pytest.raises(block.SliceError) as error:
        broken(REFDIV, trunks)()
    print(error.value)
    assert "closer than" in str(error.value)


def test_trunk_outside_the_band_fails(broken):
    trunks = dict(block.TRUNKS["refdiv"], CKS=block.Trunk(template.SLICE_METAL3[0]))
    with pytest.raises(block.SliceError, match="leaves the slice's Metal3 band"):
        broken(REFDIV, trunks)()


def test_constructor_builds_the_slice():
    built = block.RefdivSlice()
    print(built, built.size())
    assert str(built) == "RefdivSlice()"
    assert built.size() == (113.76, template.HEIGHT)
    assert [instance for instance, _, _, _ in built.members] == [cell.instance for cell in REFDIV.cells]
    assert [x for _, _, x, _ in built.members] == [0.0, 4.8, 44.16, 49.44, 64.8, 82.08, 99.36]
    assert {net for net, _, _, _ in built.trunks} == set(block.TRUNKS["refdiv"])


@pytest.mark.parametrize("arguments, error", [
    ({"w": "2.0"}, units.ParameterError),
    ({"name": "2slice"}, block.cells.BuildError),
])
def test_constructor_refuses_bad_arguments(arguments, error):
    with pytest.raises(error) as found:
        block.RefdivSlice(**arguments)
    print(found.value)


def test_command_refuses_an_unknown_slice():
    done = subprocess.run([sys.executable, "-m", "jetsam.block", "nokit"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == block.USAGE
    assert "unknown slice nokit" in done.stdout


# rail currents

GOOD_RAILS = {"idd_low_ma": 0.886, "iss_low_ma": 0.906, "idd_high_ma": 0.828, "iss_high_ma": 0.848}


def test_rails_that_account_for_iref_agree():
    assert block.rails_agree(GOOD_RAILS) == []


@pytest.mark.parametrize("change", [
    {"iss_low_ma": 0.886 + 0.020 + 0.0011},
    {"iss_high_ma": 0.828 + 0.020 - 0.0011},
    {"iss_low_ma": 0.886, "idd_low_ma": 0.906},
    {"iss_high_ma": 0.828 * 2},
    {"idd_low_ma": -0.886, "iss_low_ma": -0.866},
])
def test_rails_that_do_not_account_for_iref_fail(change):
    failures = block.rails_agree(dict(GOOD_RAILS, **change))
    print(failures)
    assert failures


def test_missing_supply_figures_fail(tmp_path):
    with pytest.raises(block.StepError):
        block.supply_figures(tmp_path)


def test_garbled_supply_figures_fail(tmp_path):
    for corner in block.CORNERS:
        folder = tmp_path / "spec" / block.SUPPLY_BENCH / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("rail_ma = abc\n")
    with pytest.raises(block.StepError):
        block.supply_figures(tmp_path)


def record(name):
    return json.loads((RUNS / f"{name}.json").read_text())


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("state", ["low", "high"])
def test_rail_current_against_the_cells_datasheets(corner, state):
    # The CML cells draw their tails whatever their state, the Schmitt trigger its DC current in the state that
    # REFIN sets, jd_s2d only while it switches, and VSS returns IREF too. The converter's datasheet figure
    # includes its inverters switching at 1 GHz, about 3% of the sum, hence the 5% bound.
    slice_record = record("jd_refdiv_slice")
    cells = {name: record(name)["figures"][corner] for name in
             ("jd_cml_latch_x1", "jd_cml_buf_x1", "jd_cml2cmos", "jd_schm_bicmos")}
    total_ua = (2 * cells["jd_cml_latch_x1"]["latch_x1.supply_ua"] + cells["jd_cml_buf_x1"]["buf_x1.supply_ua"]
                + cells["jd_cml2cmos"]["cml2cmos.supply_ua"] + cells["jd_schm_bicmos"][f"schm_bicmos.idd_{state}_ua"]
                + block.IREF_MA * 1000)
    measured_ua = slice_record["supply"][corner][f"iss_{state}_ma"] * 1000
    print(f"{corner}, REFIN {state}: slice VSS {measured_ua:.1f} uA, cells' datasheets {total_ua:.1f} uA")
    assert measured_ua == pytest.approx(total_ua, rel=0.05)
    assert slice_record["supply"][corner]["rail_ma"] <= block.RAIL_MAX_MA


def test_slice_record_is_current():
    # A changed generator, schematic, bench or cell list needs a fresh run of python -m jetsam.block refdiv.
    found = record("jd_refdiv_slice")
    stale = [path for path, digest in block.sources("refdiv").items() if found["sources"].get(path) != digest]
    print("record", found["run"], "stale sources:", stale or "none")
    assert not stale
    assert found["misses"] == []
