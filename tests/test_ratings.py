"""MOS terminal-voltage rating tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jetsam import measure, ratings
from jetsam.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ratings"
NETLIST = CASES / "cells.spice"
DECK = CASES / "run.sp"
NS = 1e-9


def rate(table, instances=("xinv", "xpair"), netlist=NETLIST, deck=DECK):
    worst = ratings.terminal_max(CASES / table if isinstance(table, str) else table, netlist, deck, instances)
    print(f"{table}, {', '.join(instances)}: {worst}")
    return worst


# the largest pair over devices, pairs and time

@pytest.mark.parametrize("table, volts, instance, device, model, pair, nets, when", [
    pytest.param("table_gate_bulk.txt", 1.30, "xpair", "x0", "sg13_lv_nmos", ("gate", "bulk"), ("v(a)", "0"), 0.4,
                 id="gate-bulk of the later device, late"),
    pytest.param("table_drain_source.txt", 1.30, "xinv", "x1", "sg13_lv_pmos", ("drain", "source"),
                 ("v(y)", "v(vdd)"), 0.2, id="drain-source of the earlier device, early, V(drain) below V(source)"),
])
def test_largest_pair(table, volts, instance, device, model, pair, nets, when):
    worst = rate(table)
    assert worst.volts == pytest.approx(volts)
    assert (worst.instance, worst.device, worst.model, worst.pair, worst.nets) == (instance, device, model, pair, nets)
    assert worst.time == pytest.approx(when * NS)


@pytest.mark.parametrize("table, runner_up", [("table_gate_bulk.txt", 1.25), ("table_drain_source.txt", 1.25)])
def test_runner_up_is_not_taken(table, runner_up):
    stresses = ratings.device_stress(measure.read_table(CASES / table),
                                     ratings.devices(NETLIST, DECK, ["xinv", "xpair"]))
    values = sorted((stress.volts for stress in stresses), reverse=True)
    print(f"{table}: device maxima {[round(v, 3) for v in values]}")
    assert values[:2] == pytest.approx([1.30, runner_up])


def test_instances_in_either_order():
    first = rate("table_drain_source.txt", ("xinv", "xpair"))
    second = rate("table_drain_source.txt", ("xpair", "xinv"))
    assert (first.volts, first.instance, first.device) == (second.volts, second.instance, second.device)


# connections to the top level and to ground

def test_ports_tied_to_ground():
    found = {(device.instance, device.device): device for device in ratings.devices(NETLIST, DECK, ["xinv", "xnest"])}
    for key, device in found.items():
        print(f"{key[0]}.{key[1]} {device.model}: {device.nets}")
    assert found["xinv", "x0"].nets == ("v(y)", "v(ai)", None, None)
    assert found["xinv", "x1"].nets == ("v(y)", "v(ai)", "v(vdd)", "v(vdd)")
    assert found["xnest", "x0.x0"].nets == ("v(xnest.mid)", "v(ai)", None, None)
    assert found["xnest", "x1.x1"].nets == ("v(yn)", "v(xnest.mid)", "v(vdd)", "v(vdd)")
    assert len(found) == 6


def test_nested_cell_against_gnd():
    worst = rate("table_gate_bulk.txt", ("xnest",))
    assert worst.volts == pytest.approx(1.28)
    assert (worst.device, worst.pair, worst.nets) == ("x0.x0", ("drain", "source"), ("v(xnest.mid)", "0"))


def test_vectors_a_deck_must_write():
    needed = ratings.needed_vectors(ratings.devices(NETLIST, DECK, ["xinv", "xpair"]))
    print(f"vectors: {' '.join(needed)}")
    assert needed == ["v(a)", "v(ai)", "v(vbn)", "v(vdd)", "v(xpair.t)", "v(y)", "v(yp)"]


# tables that wrdata writes with "all"

def test_table_written_with_all():
    table = measure.read_table(CASES / "table_all.txt")
    print(f"columns kept: {' '.join(table)}")
    assert list(table)[:3] == ["time", "ai", "vdd#branch"]
    assert list(table).count("time") == 1
    worst = rate("table_all.txt")
    expected = rate("table_drain_source.txt")
    assert (worst.volts, worst.instance, worst.device, worst.pair, worst.time) == \
        (expected.volts, expected.instance, expected.device, expected.pair, expected.time)


def test_scale_copy_that_differs_fails(tmp_path):
    lines = (CASES / "table_all.txt").read_text().splitlines()
    fields = lines[3].split()
    fields[4] = "2.5e-10"
    lines[3] = " ".join(fields)
    path = tmp_path / "table_all.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"line 4: a copy of the scale time differs from the scale"):
        measure.read_table(path)


def test_repeated_vector_still_fails(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text("time v(a) time v(a)\n0 1 0 1\n1e-12 1 1e-12 1\n")
    with pytest.raises(MeasureError, match="the header must name the scale and each vector once"):
        measure.read_table(path)


# missing and garbled input

def test_missing_vector_fails(tmp_path):
    lines = (CASES / "table_gate_bulk.txt").read_text().splitlines()
    path = tmp_path / "table.txt"
    path.write_text("\n".join(" ".join(line.split()[:8] + line.split()[9:]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match=re.escape("the waveform table has no vector v(xpair.t)")) as caught:
        rate(path)
    assert str(caught.value).startswith(f"{path}: ")
    print(caught.value)


@pytest.mark.parametrize("missing", ["table", "netlist", "deck"])
def test_missing_file_fails(tmp_path, missing):
    paths = {"table": CASES / "table_gate_bulk.txt", "netlist": NETLIST, "deck": DECK}
    paths[missing] = tmp_path / "absent"
    with pytest.raises(MeasureError, match="cannot read") as caught:
        ratings.terminal_max(paths["table"], paths["netlist"], paths["deck"], ["xinv"])
    print(f"no {missing}: {caught.value}")
    assert str(caught.value).startswith(f"{tmp_path / 'absent'}: ")


def test_garbled_case_fails():
    with pytest.raises(MeasureError, match=r"garbled.spice, line 6: sg13_lv_pmos x1 has 3 terminals, not 4") as caught:
        rate("table_gate_bulk.txt", ("xinv",), netlist=CASES / "garbled.spice")
    print(caught.value)


GARBLED = {
    "bare word after a parameter": ("X0 Y A VSS VSS sg13_lv_nmos ad=0.34p", "X0 Y A ad=0.34p VSS VSS sg13_lv_nmos",
                                    "cannot read the device line"),
    "model lost": ("X0 Y A VSS VSS sg13_lv_nmos ad=0.34p", "X0 Y A VSS VSS ad=0.34p", "x0 is a vss"),
    "five terminals": ("X0 Y A VSS VSS sg13_lv_nmos", "X0 Y A VSS VSS VSS sg13_lv_nmos",
                       "sg13_lv_nmos x0 has 5 terminals, not 4"),
    "unknown element": ("Cw0 A Y 2.1e-16", "Q0 A Y VSS npn", "cannot read the device line q0"),
    "hv device": ("X0 Y A VSS VSS sg13_lv_nmos", "X0 Y A VSS VSS sg13_hv_nmos", "x0 is a sg13_hv_nmos"),
    "missing .ends": (".ends jd_case_inv\n", "", ".subckt inside jd_case_inv"),
    "last .ends lost": (".ends jd_case_res\n", "", "subcircuit jd_case_res has no .ends"),
    "nested port count": ("X1 mid Y VDD VSS jd_case_inv", "X1 mid Y VDD jd_case_inv",
                          "x1 ties 3 nodes to the 4 ports of jd_case_inv"),
}


@pytest.mark.parametrize("old, new, fragment", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_netlist_line_fails(tmp_path, old, new, fragment):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=re.escape(fragment)) as caught:
        rate("table_gate_bulk.txt", ("xinv", "xnest"), netlist=path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}")


def test_cell_without_mos_fails():
    with pytest.raises(MeasureError, match="jd_case_res, placed as xres, holds no sg13_lv_nmos or sg13_lv_pmos"):
        rate("table_gate_bulk.txt", ("xinv", "xres"))


@pytest.mark.parametrize("deck_text, instances, fragment", [
    pytest.param("xinv ai y vdd 0 jd_case_inv\n", ("xpair",), "no instance xpair", id="instance missing"),
    pytest.param("xinv ai y vdd 0 jd_case_other\n", ("xinv",), "no subcircuit jd_case_other, which xinv places",
                 id="subcircuit missing"),
    pytest.param("xinv ai y 0 jd_case_inv\n", ("xinv",), "xinv ties 3 nodes to the 4 ports of jd_case_inv",
                 id="port count"),
    pytest.param(".control\nxinv ai y vdd 0 jd_case_inv\n.endc\n", ("xinv",), "no instance xinv",
                 id="instance only inside .control"),
    pytest.param("xinv ai y vdd 0 jd_case_inv\n", (), "no instance to rate", id="no instances asked for"),
])
def test_deck_faults(tmp_path, deck_text, instances, fragment):
    deck = tmp_path / "run.sp"
    deck.write_text(f"rating deck fault\n{deck_text}.end\n")
    with pytest.raises(MeasureError, match=re.escape(fragment)) as caught:
        rate("table_gate_bulk.txt", instances, deck=deck)
    print(caught.value)


# the post scripts of the chain benches

PS = 1e-12
STEP = 5 * PS


def square(low, high, delay=0.0, inverted=False, ramp=20 * PS, end=10 * NS):
    """A 1 GHz square wave rising at 0.5 ns + delay, sampled every 5 ps, with linear ramps centred on each edge"""
    values = []
    for n in range(round(end / STEP) + 1):
        phase = (n * STEP - delay - 0.5 * NS) % (1 * NS)
        if phase < ramp / 2:
            share = 0.5 + phase / ramp
        elif phase < 0.5 * NS - ramp / 2:
            share = 1.0
        elif phase < 0.5 * NS + ramp / 2:
            share = 0.5 - (phase - 0.5 * NS) / ramp
        elif phase < 1 * NS - ramp / 2:
            share = 0.0
        else:
            share = 0.5 + (phase - 1 * NS) / ramp
        if n * STEP < delay + 0.5 * NS - ramp / 2:
            share = 0.0
        if inverted:
            share = 1 - share
        values.append(low + (high - low) * share)
    return values


def bench_table(bench):
    """The bench's own waveform table: clean edges, outputs 60 to 150 ps behind the input"""
    count = round(10 * NS / STEP) + 1
    vdd = [1.2] * count
    if bench == "s2d":
        columns = {"v(vdd)": vdd, "v(a)": square(0.0, 1.2), "v(y)": square(0.0, 1.2, 60 * PS),
                   "v(yn)": square(0.0, 1.2, 62 * PS, inverted=True)}
    elif bench == "buf_x1":
        columns = {"v(vdd)": vdd, "v(a)": square(0.9, 1.2), "v(an)": square(0.9, 1.2, inverted=True),
                   "v(y)": square(0.75, 1.05, 80 * PS), "v(yn)": square(0.75, 1.05, 80 * PS, inverted=True)}
    else:
        columns = {"v(vdd)": vdd, "v(a)": square(1.0, 1.2), "v(an)": square(1.0, 1.2, inverted=True),
                   "v(y)": square(0.0, 1.2, 150 * PS)}
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.8e}" for value in (n * STEP, *(wave[n] for wave in columns.values())))
              for n in range(count)]
    return "\n".join(lines) + "\n"


def post_case(tmp_path, bench):
    folder = tmp_path / bench
    shutil.copytree(CASES / "post" / bench, folder)
    shutil.copy(CASES / "post" / "cells.spice", folder / "cells.spice")
    (folder / f"{bench}.txt").write_text(bench_table(bench))
    return folder


@pytest.mark.parametrize("bench, volts, where", [
    ("s2d", 1.29, "s2d_mos_ramp.txt: 1.29 V drain to source of xdut.x2 (sg13_lv_nmos), v(y) against 0"),
    ("buf_x1", 1.24, "buf_x1_mos.txt: 1.24 V gate to bulk of xdut.x0 (sg13_lv_nmos), v(a) against v(vssdut)"),
    ("cml2cmos", 1.23, "cml2cmos_mos.txt: 1.23 V drain to gate of xdut.x4 (sg13_lv_pmos), v(y) against v(xdut.x)"),
])
def test_post_prints_the_rating(tmp_path, bench, volts, where):
    folder = post_case(tmp_path, bench)
    done = subprocess.run([sys.executable, "-m", "jetsam.measure", bench, str(folder / f"{bench}.txt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout, end="")
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert float(printed["mos_terminal_max_v"]) == pytest.approx(volts, abs=1e-6)
    assert f"mos_terminal_max_v of {where}" in done.stdout
    assert "delay_ps" in printed


def test_post_without_its_rating_table_fails(tmp_path):
    folder = post_case(tmp_path, "s2d")
    (folder / "s2d_mos_ramp.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "jetsam.measure", "s2d", str(folder / "s2d.txt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"exit {done.returncode}: {done.stderr}", end="")
    assert done.returncode == 1
    assert done.stderr == (f"jetsam.measure: s2d: {folder / 's2d.txt'}: MOS rating: {folder / 's2d_mos_ramp.txt'}: "
                           "cannot read the waveform table (No such file or directory)\n")
    assert "mos_terminal_max_v =" not in done.stdout
