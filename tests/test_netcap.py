"""Wiring capacitance report tests"""

from fractions import Fraction
from pathlib import Path

import pytest

from jetsam import netcap
from jetsam.netcap import NetcapError

HAND = Path(__file__).resolve().parent / "cases" / "netcap" / "hand.spice"
TOLERANCE_FF = 1e-9

# totals of the hand case, worked out from its capacitors
HAND_TOTALS_FF = {"a": 4.0, "b": 2.75, "out": 0.75, "vss": 3.0, "n1": 0.0}


def femto(value):
    return float(value * netcap.FEMTO)


def write(folder, *lines, name="cell.spice"):
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def cell(folder, *capacitors):
    return write(folder, "* test cell", ".subckt cell A B VSS", *capacitors, ".ends cell")


def run(capsys, *argv):
    status = netcap.main([str(argument) for argument in argv])
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


# totals of the hand case

def test_hand_totals():
    names, totals, capacitors = netcap.read_netlist(HAND)
    print({names[net]: femto(total) for net, total in totals.items()})
    assert len(capacitors) == 6
    assert set(totals) == set(HAND_TOTALS_FF)
    for net, expected in HAND_TOTALS_FF.items():
        assert femto(totals[net]) == pytest.approx(expected, abs=TOLERANCE_FF)
    assert names["b"] == "B"


def test_hand_coupling():
    _, _, capacitors = netcap.read_netlist(HAND)
    assert femto(netcap.coupling(capacitors, ("a", "b"))) == pytest.approx(1.0, abs=TOLERANCE_FF)
    assert femto(netcap.coupling(capacitors, ("b", "a"))) == pytest.approx(1.0, abs=TOLERANCE_FF)
    assert femto(netcap.coupling(capacitors, ("b", "out"))) == pytest.approx(0.25, abs=TOLERANCE_FF)
    assert netcap.coupling(capacitors, ("a", "out")) == 0


def test_hand_table_largest_first(capsys):
    status, out, _ = run(capsys, HAND, "--pair", "a:b")
    assert status == 0
    rows = [line.split()[0] for line in out.splitlines()[3:8]]
    assert rows == ["A", "VSS", "B", "OUT", "n1"]
    assert "45.45" in out


# pair rows in both orders

PAIR_ROWS = {"A:B": ("A:B", 4.0, 2.75), "B:A": ("B:A", 2.75, 4.0)}


@pytest.mark.parametrize("pair", PAIR_ROWS)
def test_pair_table_columns(capsys, pair):
    name, first, second = PAIR_ROWS[pair]
    status, out, _ = run(capsys, HAND, "--pair", pair)
    assert status == 0
    rows = [line.split() for line in out.splitlines() if line.startswith(f"{name} ")]
    assert len(rows) == 1
    assert rows[0][1:] == [f"{first:.3f}", f"{second:.3f}", "45.45", "1.000"]


@pytest.mark.parametrize("pair", PAIR_ROWS)
def test_report_pair_totals(pair):
    name, first, second = PAIR_ROWS[pair]
    found = netcap.report(HAND, {"pair": [pair]})
    print(found["pairs"])
    assert [row["pair"] for row in found["pairs"]] == [name]
    row = found["pairs"][0]
    assert row["first_fF"] == pytest.approx(first, abs=TOLERANCE_FF)
    assert row["second_fF"] == pytest.approx(second, abs=TOLERANCE_FF)
    assert row["mismatch_pct"] == pytest.approx(100 * 1.25 / 2.75, abs=TOLERANCE_FF)
    assert row["coupling_fF"] == pytest.approx(1.0, abs=TOLERANCE_FF)


@pytest.mark.parametrize("text, farads", [
    ("3.2811e-16", Fraction(32811, 10**20)),
    ("0.25f", Fraction(1, 4 * 10**15)),
    ("1.5P", Fraction(3, 2 * 10**12)),
    ("2m", Fraction(2, 1000)),
    ("2meg", 2 * 10**6),
])
def test_values(text, farads):
    assert netcap.farads(text) == farads


# mismatch in both orders

@pytest.mark.parametrize("first, second", [(4, 3), (3, 4)])
def test_mismatch_either_order(first, second):
    assert netcap.mismatch(Fraction(first), Fraction(second)) == Fraction(100, 3)


def test_mismatch_of_empty_net():
    with pytest.raises(NetcapError, match="no wiring capacitance"):
        netcap.mismatch(Fraction(0), Fraction(1))


# limits at and just past

@pytest.mark.parametrize("value, limit, verdict, status", [
    ("1.02e-15", "2", "PASS", 0),
    ("1.0201e-15", "2", "FAIL", 1),
    ("1e-15", "2", "PASS", 0),
])
@pytest.mark.parametrize("order", ["A bigger", "B bigger"])
def test_mismatch_limit(tmp_path, capsys, value, limit, verdict, status, order):
    sides = ("A", "B") if order == "A bigger" else ("B", "A")
    path = cell(tmp_path, f"C1 {sides[0]} VSS {value}", f"C2 {sides[1]} VSS 1e-15")
    got, out, _ = run(capsys, path, "--pair", "A:B", "--mismatch-max", f"A:B:{limit}")
    assert got == status
    assert f"{verdict} mismatch A:B" in out


@pytest.mark.parametrize("value, verdict, status", [("0.5e-15", "PASS", 0), ("0.50001e-15", "FAIL", 1)])
def test_coupling_limit(tmp_path, capsys, value, verdict, status):
    path = cell(tmp_path, f"C1 A B {value}", "C2 A VSS 1e-15", "C3 B VSS 1e-15")
    got, out, _ = run(capsys, path, "--pair", "A:B", "--coupling-max", "B:A:0.5")
    assert got == status
    assert f"{verdict} coupling B:A" in out


# each limit judged against its own figure, one passing and the other failing

# capacitors of A and B, mismatch and coupling, and their verdicts against 2% and 0.5 fF
KINDS = {
    "coupling fails": (("C1 A VSS 1e-15", "C2 B VSS 1e-15", "C3 A B 0.8e-15"), 0.0, 0.8, "PASS", "FAIL"),
    "mismatch fails": (("C1 A VSS 1.5e-15", "C2 B VSS 1e-15", "C3 A B 0.1e-15"), 100 * 0.5 / 1.1, 0.1,
                       "FAIL", "PASS"),
}
KIND_RULES = {"pair": ["A:B"], "mismatch_max": ["A:B:2"], "coupling_max": ["A:B:0.5"]}


@pytest.mark.parametrize("case", KINDS)
def test_report_judges_each_kind_by_its_own_figure(tmp_path, case):
    capacitors, mismatch_pct, coupling_ff, mismatch_verdict, coupling_verdict = KINDS[case]
    found = netcap.report(cell(tmp_path, *capacitors), KIND_RULES)
    for limit in found["limits"]:
        print(limit)
    assert [(limit["kind"], limit["verdict"]) for limit in found["limits"]] == [
        ("mismatch", mismatch_verdict), ("coupling", coupling_verdict)]
    assert [limit["limit"] for limit in found["limits"]] == [2.0, 0.5]
    assert found["limits"][0]["value"] == pytest.approx(mismatch_pct, abs=TOLERANCE_FF)
    assert found["limits"][1]["value"] == pytest.approx(coupling_ff, abs=TOLERANCE_FF)


@pytest.mark.parametrize("case", KINDS)
def test_command_judges_each_kind_by_its_own_figure(tmp_path, capsys, case):
    capacitors, mismatch_pct, coupling_ff, mismatch_verdict, coupling_verdict = KINDS[case]
    status, out, _ = run(capsys, cell(tmp_path, *capacitors), "--pair", "A:B",
                         "--mismatch-max", "A:B:2", "--coupling-max", "A:B:0.5")
    assert status == 1
    assert f"{mismatch_verdict} mismatch A:B: {mismatch_pct:.6g}% (at most 2%)" in out
    assert f"{coupling_verdict} coupling A:B: {coupling_ff:.6g} fF (at most 0.5 fF)" in out


# the command line end to end

def test_command_passes(capsys):
    status, out, _ = run(capsys, HAND, "--pair", "A:B", "--mismatch-max", "A:B:45.5", "--coupling-max", "A:B:1")
    assert status == 0
    assert "6 capacitors read on 5 nets" in out
    assert "PASS mismatch A:B: 45.4545% (at most 45.5%)" in out
    assert "PASS coupling A:B: 1 fF (at most 1 fF)" in out


def test_command_fails(capsys):
    status, out, _ = run(capsys, HAND, "--pair", "A:B", "--pair", "b:out",
                         "--mismatch-max", "A:B:45", "--coupling-max", "B:OUT:1")
    assert status == 1
    assert "FAIL mismatch A:B: 45.4545% (at most 45%)" in out
    assert "PASS coupling B:OUT: 0.25 fF (at most 1 fF)" in out


# inputs that cannot be read

@pytest.mark.parametrize("lines, message", [
    ((), "the netlist is empty"),
    (("* only a title",), "the netlist is empty"),
    (("C1 A B 1e-15",), "C1 lies outside the .subckt"),
    (("* cell", ".option scale=1u", ".end"), "no .subckt line"),
    (("* cell", ".subckt cell A B", "C1 A B 1e-15"), "not closed by .ends"),
    (("* cell", ".subckt cell A B", ".ends", ".subckt cell2 A B", ".ends"), "a second .subckt"),
    (("+ A B 1e-15", ".subckt cell A B", ".ends"), "a continuation line opens the netlist"),
    (("* cell", ".subckt cell A B", ".include other.spice", ".ends"), ".include is not read"),
    (("* cell", ".subckt cell A B", "C1 A B", ".ends"), "C1 has 2 fields after its name"),
    (("* cell", ".subckt cell A B", "C1 A B 1e-15 2e-15", ".ends"), "C1 has 4 fields after its name"),
    (("* cell", ".subckt cell A B", "C1 A B c=1e-15", ".ends"), "C1 value 'c=1e-15' is not a number"),
    (("* cell", ".subckt cell A B", "C1 A B abc", ".ends"), "C1 value 'abc' is not a number"),
    (("* cell", ".subckt cell A B", "C1 A B 1fF", ".ends"), "C1 value '1fF' is not a number"),
    (("* cell", ".subckt cell A B", "C1 A B nan", ".ends"), "C1 value 'nan' is not a number"),
    (("* cell", ".subckt cell A B", "C1 A B -1e-15", ".ends"), "C1 has a negative capacitance -1e-15"),
    (("* cell", ".subckt cell A B", "C1 A a 1e-15", ".ends"), "C1 has both terminals on net A"),
])
def test_unreadable_netlist(tmp_path, capsys, lines, message):
    status, _, err = run(capsys, write(tmp_path, *lines))
    assert status == 2
    assert message in err


def test_missing_file(tmp_path, capsys):
    status, _, err = run(capsys, tmp_path / "absent.spice")
    assert status == 2
    assert "cannot read the netlist" in err


@pytest.mark.parametrize("argv, message", [
    (("--pair", "A:X"), "A:X: no net X in the netlist"),
    (("--pair", "A:0"), "the ground node 0 cannot be one side of a pair"),
    (("--pair", "A:a"), "a pair needs two different nets"),
    (("--pair", "A"), "'A' is not of the form A:B"),
    (("--pair", "A:B", "--mismatch-max", "A:X:2"), "A:X:2: no net X in the netlist"),
    (("--pair", "A:B", "--mismatch-max", "A:OUT:2"), "--mismatch-max A:OUT:2: the pair is not given with --pair"),
    (("--pair", "A:B", "--coupling-max", "A:B"), "'A:B' is not of the form A:B:LIMIT"),
    (("--pair", "A:B", "--coupling-max", "A:B:1f"), "limit '1f' is not a plain number"),
    (("--pair", "A:B", "--coupling-max", "A:B:-1"), "limit '-1' is not a plain number"),
    (("--pair", "OUT:n1"), "its mismatch is undefined"),
])
def test_bad_pairs_and_limits(capsys, argv, message):
    status, _, err = run(capsys, HAND, *argv)
    assert status == 2
    assert message in err


def test_usage(capsys):
    status, _, err = run(capsys)
    assert status == 2
    assert "usage:" in err
