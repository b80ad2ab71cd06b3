"""Slice wiring report tests"""

import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from jetsam import netcap, slices
from jetsam.netcap import NetcapError

CASES = Path(__file__).resolve().parent / "cases" / "netcap_slice"
HAND = CASES / "tiny_slice.spice"
TOLERANCE_FF = 1e-9

# a driver and two loads, the second with its clock ports crossed
TINY = slices.Slice(
    name="tiny_slice",
    ports=(),
    cells=(slices.Placement("xdrv", "tiny_drv", {"Y": "P", "YN": "PN", "VSS": "VSS"}),
           slices.Placement("xa", "tiny_load", {"CK": "P", "CKN": "PN", "VSS": "VSS"}),
           slices.Placement("xb", "tiny_load", {"CK": "PN", "CKN": "P", "VSS": "VSS"})),
    pairs=(("P", "PN"),),
)
CELL_PATHS = {cell: CASES / f"{cell}.spice" for cell in ("tiny_drv", "tiny_load")}

# the cells' own P and PN totals and coupling in fF, as the slice sums them
CELLS_FF = (Decimal("2.65"), Decimal("2.85"), Decimal("0.2"))


@pytest.fixture(autouse=True)
def tiny(monkeypatch):
    monkeypatch.setitem(slices.SLICES, "tiny", TINY)


def write(folder, name, *lines):
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def write_slice(folder, first, second, between):
    """A slice netlist whose P and PN totals and coupling are the given fF"""
    first, second, between = (Decimal(value) for value in (first, second, between))
    return write(folder, "slice.spice", "* made-up slice", ".subckt tiny_slice P PN VSS",
                 f"C0 P VSS {first - between}f", f"C1 PN VSS {second - between}f", f"C2 P PN {between}f",
                 ".ends tiny_slice")


def write_added(folder, first, second, between):
    """A slice netlist that adds the given fF to the cells' own figures"""
    return write_slice(folder, *(cells + Decimal(added) for cells, added in zip(CELLS_FF, (first, second, between))))


def run(capsys, slice_path, *extra, cells=CASES):
    status = netcap.main([str(slice_path), "--slice", "tiny", "--cells", str(cells), *extra])
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


# a slice whose added wiring passes

def test_pair_passes(capsys):
    found = netcap.slice_report(HAND, CELL_PATHS, TINY)
    print(found)
    assert [row["pair"] for row in found] == ["P:PN"]
    assert [(limit["kind"], limit["verdict"]) for limit in found[0]["limits"]] == [
        ("mismatch", "PASS"), ("coupling", "PASS")]

    status, out, _ = run(capsys, HAND)
    assert status == 0
    assert "PASS mismatch P:PN added wiring: 1% (at most 2%)" in out
    assert "PASS coupling P:PN added wiring: 0.02 fF (at most 1 fF)" in out


def test_printed_figures(capsys):
    status, out, _ = run(capsys, HAND)
    assert status == 0
    rows = {" ".join(line.split()[:2]): line.split()[2:] for line in out.splitlines()}
    assert rows["pair P:PN"] == ["slice", "cells", "added"]
    assert rows["P fF"] == ["3.050", "2.650", "0.400"]
    assert rows["PN fF"] == ["3.254", "2.850", "0.404"]
    assert rows["mismatch %"] == ["6.69", "-", "1.00"]
    assert rows["coupling fF"] == ["0.220", "0.200", "0.020"]


def test_hand_calculation():
    row = netcap.slice_report(HAND, CELL_PATHS, TINY)[0]
    added = row["added"]
    assert added["first_fF"] == pytest.approx(
        (1 + 0.1 + 0.5 + 0.05 + 0.2 + 0.75 + 0.05 + 0.3 + 0.08 + 0.02)
        - ((1 + 0.1) + (0.5 + 0.05 + 0.2) + (0.75 + 0.05)), abs=TOLERANCE_FF)
    assert added["second_fF"] == pytest.approx(
        (1.2 + 0.1 + 0.75 + 0.05 + 0.5 + 0.05 + 0.2 + 0.384 + 0.02)
        - ((1.2 + 0.1) + (0.75 + 0.05) + (0.5 + 0.05 + 0.2)), abs=TOLERANCE_FF)
    assert added["coupling_fF"] == pytest.approx((0.1 + 0.05 + 0.05 + 0.02) - (0.1 + 0.05 + 0.05), abs=TOLERANCE_FF)
    assert added["mismatch_pct"] == pytest.approx(100 * (0.404 - 0.4) / 0.4, abs=TOLERANCE_FF)


def test_repeated_cell_read_once(monkeypatch):
    read = []
    reader = netcap.read_netlist
    monkeypatch.setattr(netcap, "read_netlist", lambda path: read.append(Path(path).name) or reader(path))
    netcap.slice_report(HAND, CELL_PATHS, TINY)
    print(read)
    assert sorted(read) == ["tiny_drv.spice", "tiny_load.spice", "tiny_slice.spice"]


# limits just inside and just past, with the heavier line first and second

@pytest.mark.parametrize("light, heavy, verdict, shown, status", [
    ("1", "1.0199", "PASS", "1.99", 0),
    ("1", "1.02", "PASS", "2", 0),
    ("1", "1.0201", "FAIL", "2.01", 1),
])
@pytest.mark.parametrize("order", ["heavier first", "heavier second"])
def test_mismatch_limit(tmp_path, capsys, light, heavy, verdict, shown, status, order):
    sides = (heavy, light) if order == "heavier first" else (light, heavy)
    path = write_added(tmp_path, *sides, "0.5")
    limit = netcap.slice_report(path, CELL_PATHS, TINY)[0]["limits"][0]
    assert (limit["kind"], limit["verdict"]) == ("mismatch", verdict)
    assert limit["value"] == pytest.approx(float(shown), abs=TOLERANCE_FF)

    got, out, _ = run(capsys, path)
    assert got == status
    assert f"{verdict} mismatch P:PN added wiring: {shown}% (at most 2%)" in out


@pytest.mark.parametrize("between, verdict, status", [
    ("0.9999", "PASS", 0),
    ("1", "PASS", 0),
    ("1.0001", "FAIL", 1),
])
@pytest.mark.parametrize("order", ["heavier first", "heavier second"])
def test_coupling_limit(tmp_path, capsys, between, verdict, status, order):
    sides = ("3.03", "3") if order == "heavier first" else ("3", "3.03")
    path = write_added(tmp_path, *sides, between)
    limit = netcap.slice_report(path, CELL_PATHS, TINY)[0]["limits"][1]
    assert (limit["kind"], limit["verdict"]) == ("coupling", verdict)
    assert limit["value"] == pytest.approx(float(between), abs=TOLERANCE_FF)

    got, out, _ = run(capsys, path)
    assert got == status
    assert "PASS mismatch P:PN added wiring: 1% (at most 2%)" in out
    assert f"{verdict} coupling P:PN added wiring: {between} fF (at most 1 fF)" in out


# a cell figure larger than the slice's

@pytest.mark.parametrize("first, second, between, message", [
    ("2.6", "3.3", "0.25", "P:PN: line P is 2.65 fF in the cells but 2.6 fF in the slice"),
    ("3.3", "2.8", "0.25", "P:PN: line PN is 2.85 fF in the cells but 2.8 fF in the slice"),
    ("3.3", "3.3", "0.15", "P:PN: coupling is 0.2 fF in the cells but 0.15 fF in the slice"),
])
def test_cells_larger_than_slice(tmp_path, capsys, first, second, between, message):
    path = write_slice(tmp_path, first, second, between)
    with pytest.raises(NetcapError, match=message):
        netcap.slice_report(path, CELL_PATHS, TINY)

    status, _, err = run(capsys, path)
    assert status == 2
    assert message in err


# inputs that cannot be read

SLICE = (".subckt tiny_slice P PN VSS", "C0 P VSS 3f", "C1 PN VSS 3f", "C2 P PN 0.3f", ".ends tiny_slice")

# files that replace the readable ones (None removes the file), and the refusal
BROKEN = {
    "slice net missing": ({"slice.spice": (".subckt tiny_slice P VSS", "C0 P VSS 3f", ".ends tiny_slice")},
                          "no net PN of pair P:PN in the slice netlist"),
    "cell port net missing": ({"tiny_load.spice": (".subckt tiny_load CK VSS", "C0 CK VSS 0.5f", ".ends tiny_load")},
                              "no net CKN for port CKN of xa"),
    "slice netlist missing": ({"slice.spice": None}, "slice.spice: cannot read the netlist"),
    "cell netlist missing": ({"tiny_load.spice": None}, "tiny_load.spice: cannot read the netlist"),
    "garbled slice line": ({"slice.spice": SLICE[:3] + ("C2 P PN 0.3 f",) + SLICE[4:]},
                           "C2 has 4 fields after its name"),
    "garbled cell line": ({"tiny_drv.spice": (".subckt tiny_drv Y YN VSS", "C0 Y VSS 1f", "C1 YN VSS 1,2f",
                                              "C2 Y YN 0.1f", ".ends tiny_drv")},
                          "C1 value '1,2f' is not a number"),
    "no added wiring": ({"slice.spice": (".subckt tiny_slice P PN VSS", "C0 P VSS 2.45f", "C1 PN VSS 2.65f",
                                         "C2 P PN 0.2f", ".ends tiny_slice")},
                        "P:PN, added wiring: a net of the pair has no wiring capacitance"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_unreadable(tmp_path, capsys, case):
    files, message = BROKEN[case]
    for path in CELL_PATHS.values():
        shutil.copy(path, tmp_path)
    write(tmp_path, "slice.spice", *SLICE)
    for name, lines in files.items():
        if lines is None:
            (tmp_path / name).unlink()
        else:
            write(tmp_path, name, *lines)

    cell_paths = {cell: tmp_path / path.name for cell, path in CELL_PATHS.items()}
    with pytest.raises(NetcapError, match=message):
        netcap.slice_report(tmp_path / "slice.spice", cell_paths, TINY)

    status, _, err = run(capsys, tmp_path / "slice.spice", cells=tmp_path)
    assert status == 2
    assert message in err


@pytest.mark.parametrize("argv, message", [
    (("--slice", "nosuch"), "invalid choice: 'nosuch'"),
    (("--cells", str(CASES)), "--cells needs --slice"),
    (("--slice", "tiny", "--pair", "P:PN"), "--slice takes its pairs and limits from the slice"),
])
def test_command_mistakes(capsys, argv, message):
    status = netcap.main([str(HAND), *argv])
    _, err = capsys.readouterr()
    print(err)
    assert status == 2
    assert message in err
