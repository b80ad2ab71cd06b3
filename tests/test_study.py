"""Tail-node study tests"""

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parents[1] / "benches" / "study"
sys.path.insert(0, str(HERE))

import div2  # noqa: E402
import study  # noqa: E402
from jetsam.measure import MeasureError, read_table  # noqa: E402

PS, NS = 1e-12, 1e-9
STEP = 5 * PS
STOP = 8 * NS
FIRST = 0.525 * NS
CK_LOW, CK_HIGH = 0.58, 0.88
SWING = 0.3
CPIN = 15e-15


# waveforms by construction

def ramp(t, centre, width, low, high):
    """low before centre - width/2, high after centre + width/2, linear between"""
    if t <= centre - width / 2:
        return low
    if t >= centre + width / 2:
        return high
    return low + (high - low) * (t - centre + width / 2) / width


def clock(t):
    """V(CK) at clock level, rising through its midpoint at FIRST + k ns, falling half a period later"""
    phase = (t - FIRST) % NS
    if phase > NS - 25 * PS:
        phase -= NS
    rise = ramp(phase, 0.0, 50 * PS, CK_LOW, CK_HIGH)
    fall = ramp(phase, NS / 2, 50 * PS, 0.0, CK_HIGH - CK_LOW)
    return rise - fall


def toggle(t, first, level, delays):
    """A differential output from +level that flips sign after every rising crossing of its clock, from first on"""
    value = level
    for k in range(int(STOP / NS) + 1):
        centre = first + k * NS + delays[k % 2]
        if t >= centre + 15 * PS:
            value = -value
        elif t > centre - 15 * PS:
            return ramp(t, centre, 30 * PS, value, -value)
        else:
            break
    return value


def synthetic(tail_high=0.25, tail_low=0.24, s1=0.45, s2=0.44, levels=(SWING, SWING),
              slave_delays=(100 * PS, 100 * PS), pins=(CPIN, CPIN)):
    """A divider table: tail and sources hold one value while CK is high and another while it is low"""
    time = [i * STEP for i in range(int(STOP / STEP) + 1)]
    ck = [clock(t) for t in time]
    ckn = [CK_LOW + CK_HIGH - v for v in ck]
    table = {"time": time, "v(ck)": ck, "v(ckn)": ckn}
    master = [toggle(t, FIRST, levels[0], (50 * PS, 50 * PS)) for t in time]
    slave = [toggle(t, FIRST + NS / 2, levels[1], slave_delays) for t in time]
    table["v(mq)"], table["v(mqn)"] = [1.0 + v / 2 for v in master], [1.0 - v / 2 for v in master]
    table["v(q)"], table["v(qn)"] = [1.0 + v / 2 for v in slave], [1.0 - v / 2 for v in slave]
    for latch, high in (("master", True), ("slave", False)):
        is_high = [(v > (CK_LOW + CK_HIGH) / 2) == high for v in ck]
        table[f"v(x{latch}.t)"] = [tail_high if h else tail_low for h in is_high]
        table[f"v(x{latch}.s1)"] = [s1] * len(time)
        table[f"v(x{latch}.s2)"] = [s2] * len(time)
        for device in ("xmt", "xmck", "xmckn"):
            table[div2.vdss(latch, device)] = [0.2] * len(time)

    # currents: 200 uA tails, and the pins as ideal capacitors
    slope = [(clock(t + 0.1 * PS) - clock(t - 0.1 * PS)) / (0.2 * PS) for t in time]
    for name in ("i(vmvss)", "i(vsvss)"):
        table[name] = [200e-6] * len(time)
    for name, capacitance, sign in (("i(vmck)", pins[0], 1), ("i(vmckn)", pins[1], -1),
                                    ("i(vsck)", pins[0], -1), ("i(vsckn)", pins[1], 1)):
        table[name] = [sign * capacitance * s for s in slope]
    return table


# figures of a clean divider

def test_clean_divider():
    print("measuring a clean synthetic divider")
    found = div2.figures(synthetic())
    for latch in ("master", "slave"):
        figures = found[latch]
        assert figures["divides"]
        assert figures["swing_mv"] == pytest.approx(300, abs=0.5)
        assert figures["itail_ua"] == pytest.approx(200, rel=1e-6)
        assert figures["tail_settled_v"] == pytest.approx(0.24)
        assert figures["tail_min_v"] == pytest.approx(0.24)
        assert figures["tail_mean_v"] == pytest.approx(0.245, abs=1e-3)
        assert figures["cpin_ff"] == pytest.approx(CPIN * 1e15, rel=0.02)
    assert found["slave"]["delay_ps"] == pytest.approx(100, abs=1)
    assert "delay_ps" not in found["master"]


# least values, unequal in both orders

@pytest.mark.parametrize("high, low", [(0.25, 0.24), (0.24, 0.25)])
def test_tail_least_either_phase(high, low):
    print(f"tail {high} V while CK is high and {low} V while low")
    found = div2.figures(synthetic(tail_high=high, tail_low=low))
    assert found["master"]["tail_settled_v"] == pytest.approx(0.24)
    assert found["slave"]["tail_settled_v"] == pytest.approx(0.24)


@pytest.mark.parametrize("s1, s2", [(0.45, 0.44), (0.44, 0.45)])
def test_clock_margin_least_drain(s1, s2):
    print(f"S1 at {s1} V and S2 at {s2} V")
    found = div2.figures(synthetic(s1=s1, s2=s2, tail_high=0.25, tail_low=0.25))
    for latch in ("master", "slave"):
        assert found[latch]["clock_vds_v"] == pytest.approx(0.19)
        assert found[latch]["clock_margin_v"] == pytest.approx(-0.01)
        assert found[latch]["source_v"] == pytest.approx(s1)


@pytest.mark.parametrize("levels", [(0.3, 0.28), (0.28, 0.3)])
def test_swing_each_latch(levels):
    print(f"differential levels {levels} V")
    found = div2.figures(synthetic(levels=levels))
    assert found["master"]["swing_mv"] == pytest.approx(levels[0] * 1e3, abs=0.5)
    assert found["slave"]["swing_mv"] == pytest.approx(levels[1] * 1e3, abs=0.5)


def test_settled_swing_takes_least_high_and_greatest_low():
    time = [0.0, 1.0, 2.0, 3.0]
    for output in ([0.3, -0.3, 0.25, -0.28], [0.25, -0.28, 0.3, -0.3]):
        print(f"settled samples {output}")
        assert div2.settled_swing(time, output, time) == pytest.approx((0.25 + 0.28) / 2)


def test_stuck_output_has_no_swing():
    print("an output that never changes sign")
    assert div2.settled_swing([0.0, 1.0], [0.3, 0.2], [0.0, 1.0]) is None


# division, just past its limits

def test_double_toggle_does_not_divide():
    time = [i * 0.01 for i in range(401)]
    clock = [1.0 if (t % 1.0) < 0.5 else -1.0 for t in time]
    good = [1.0 if int(t - 0.2) % 2 == 0 else -1.0 for t in time]
    print("one crossing in every cycle divides")
    assert div2.divides(time, clock, good, 0.99, 3.99) is True
    print("a third crossing in one cycle, and a stuck output, do not")
    bad = [-g if 1.3 < t < 1.4 else g for t, g in zip(time, good)]
    assert div2.divides(time, clock, bad, 0.99, 3.99) is False
    assert div2.divides(time, clock, [1.0] * len(time), 0.99, 3.99) is False


def test_stuck_slave_has_no_swing_or_delay():
    table = synthetic()
    table["v(q)"] = [1.15] * len(table["time"])
    table["v(qn)"] = [0.85] * len(table["time"])
    print("a slave stuck at 1")
    found = div2.figures(table)
    assert found["slave"]["divides"] is False
    assert found["slave"]["swing_mv"] is None
    assert found["slave"]["delay_ps"] is None
    assert found["master"]["divides"] is True


@pytest.mark.parametrize("delays", [(100 * PS, 120 * PS), (120 * PS, 100 * PS)])
def test_delay_takes_slower_edge(delays):
    print(f"slave falling then rising after {delays[0] / PS:.0f} and {delays[1] / PS:.0f} ps")
    found = div2.figures(synthetic(slave_delays=delays))
    assert found["slave"]["delay_ps"] == pytest.approx(120, abs=1)


@pytest.mark.parametrize("pins", [(15e-15, 18e-15), (18e-15, 15e-15)])
def test_pin_capacitance_takes_larger_pin(pins):
    print(f"CK and CKN pins of {pins[0] * 1e15:.0f} and {pins[1] * 1e15:.0f} fF")
    found = div2.figures(synthetic(pins=pins))
    for latch in ("master", "slave"):
        assert found[latch]["cpin_ff"] == pytest.approx(18, rel=0.02)


def test_cycle_count_limit():
    table = synthetic()
    time = table["time"]
    clock = [a - b for a, b in zip(table["v(ck)"], table["v(ckn)"])]
    print(f"{div2.CYCLES_MIN} whole cycles pass, one fewer fails")
    start = time[-1] - (div2.CYCLES_MIN + 0.6) * NS
    first, last = div2.window(time, clock, start)
    assert last - first == pytest.approx(div2.CYCLES_MIN * NS, rel=1e-3)
    with pytest.raises(MeasureError):
        div2.window(time, clock, start + NS)


# integral and its window

def test_integral():
    time = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 1.0, 2.0, 4.0]
    assert div2.integral(time, values, 0.5, 3.0) == pytest.approx((9 - 0.25) / 2)
    with pytest.raises(MeasureError):
        div2.integral(time, values, 0.5, 4.1)
    with pytest.raises(MeasureError):
        div2.integral(time, values, 2.0, 2.0)


# missing and garbled input

def test_missing_vector_fails():
    table = synthetic()
    del table[div2.vdss("slave", "xmckn")]
    print("a table without the slave MCKN's vdss")
    with pytest.raises(MeasureError, match="vdss"):
        div2.figures(table)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "div2.txt"
    path.write_text(" time v(ck)\n 0.0 0.58\n 1e-12 garbled\n")
    print("a table with a word in place of a number")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(str(path))
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_table(str(path))
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.txt"))


def test_no_clock_fails():
    table = synthetic()
    table["v(ckn)"] = list(table["v(ck)"])
    print("a clock that never crosses")
    with pytest.raises(MeasureError):
        div2.figures(table)


# variant netlists

LATCH = """* jd_cml_latch_x1
.subckt jd_cml_latch_x1 D DN CK CKN Q QN VBN VDD VSS
XMT T VBN VSS VSS sg13_lv_nmos w=20.0u l=0.5u ng=10 m=1
XMCK S1 CK T VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMCKN S2 CKN T VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMD QN D S1 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMDN Q DN S1 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMH1 QN Q S2 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMH2 Q QN S2 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XR1 VDD Q VSS rppd w=1.0u l=5.535u m=1 b=0
.ends
"""
BIAS = """.subckt jd_bias IREF VBN VDD VSS
XM1 IREF IREF VSS VSS sg13_lv_nmos w=2.0u l=0.5u ng=1 m=1
.ends
"""


def test_variant_netlist():
    print("a 16 um clock pair with 0.7 um tails")
    text = study.cells(study.Case("x", clock_width=16.0, tail_length=0.7), LATCH, BIAS)
    assert "XMCK S1 CK T VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1" in text
    assert "XMCKN S2 CKN T VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1" in text
    assert "XMD QN D S1 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1" in text
    assert "XMT T VBN VSS VSS sg13_lv_nmos w=20.0u l=0.7u ng=10 m=1" in text
    assert "XM1 IREF IREF VSS VSS sg13_lv_nmos w=2.0u l=0.7u ng=1 m=1" in text
    print("24 um data and hold pairs")
    text = study.cells(study.Case("x", pair_width=24.0), LATCH, BIAS)
    for line in ("XMD QN D S1", "XMDN Q DN S1", "XMH1 QN Q S2", "XMH2 Q QN S2"):
        assert f"{line} VSS sg13_lv_nmos w=24u l=0.13u ng=12 m=1" in text
    assert "XMCK S1 CK T VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1" in text
    assert "XR1 VDD Q VSS rppd w=1.0u l=5.535u m=1 b=0" in text


@pytest.mark.parametrize("width", [17.0, 1.0])
def test_width_off_the_finger_grid_fails(width):
    print(f"a {width} um clock pair, and data pair")
    with pytest.raises(study.StudyError):
        study.cells(study.Case("x", clock_width=width), LATCH, BIAS)
    with pytest.raises(study.StudyError):
        study.cells(study.Case("x", pair_width=width), LATCH, BIAS)


def test_missing_instance_or_parameter_fails():
    print("a latch without XMCKN, and a bias diode without l")
    with pytest.raises(study.StudyError, match="XMCKN"):
        study.cells(study.Case("x"), LATCH.replace("XMCKN", "XMCKX"), BIAS)
    with pytest.raises(study.StudyError, match="l="):
        study.cells(study.Case("x"), LATCH, BIAS.replace("l=0.5u", ""))
    with pytest.raises(study.StudyError, match="XMCK"):
        study.set_parameters(LATCH + LATCH, "XMCK", {"w": "16u"})


# logs

GOOD = """Circuit: test
OSDI(debug) n.xmaster.xr2.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
Initial Transient Solution
own_vdss_v          =  2.068229e-01 at=  1.199000e-08
replica_vdss_v = 2.068221e-01
"""


def test_log_accepted_and_read():
    print("a clean log with an operating-point vmax warning")
    study.check_log(GOOD, 0, "test")
    assert study.printed(GOOD, "own_vdss_v") == pytest.approx(0.2068229)
    assert study.printed(GOOD, "replica_vdss_v") == pytest.approx(0.2068221)


@pytest.mark.parametrize("log, code", [
    (GOOD, 1),
    (GOOD.replace("Circuit: test", "Error: unknown subckt"), 0),
    (GOOD + "OSDI(debug) n.xmaster.xr2.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n", 0),
    (GOOD + "doAnalyses: TRAN:  Timestep too small\n", 0),
    (GOOD.replace("Initial Transient Solution", ""), 0),
])
def test_bad_log_fails(log, code):
    print("a log that voids the run")
    with pytest.raises(study.StudyError):
        study.check_log(log, code, "test")


def test_missing_or_repeated_print_fails():
    print("a figure missing or printed twice")
    with pytest.raises(study.StudyError):
        study.printed(GOOD.replace("replica_vdss_v", "other"), "replica_vdss_v")
    with pytest.raises(study.StudyError):
        study.printed(GOOD + "replica_vdss_v = 0.2\n", "replica_vdss_v")


# command line

@pytest.mark.parametrize("argv", [["--jobs", "3"], ["--jobs", "0"], ["--case", "nokit"]])
def test_bad_arguments_fail(argv):
    print(f"arguments {argv}")
    with pytest.raises(SystemExit) as stop:
        study.main(argv)
    assert stop.value.code != 0


def test_table_marks_missing_figures():
    found = {"tail_mean_v": 0.25, "swing_mv": None, "divides": False}
    print("a case without swing or delay")
    assert study.cell(found["swing_mv"], ".0f") == "none"
    assert study.cell(found["divides"], "") == "no"
    assert study.cell(found["tail_mean_v"], ".3f") == "0.250"


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(study, "RUNS", tmp_path / "runs")
    print("a PATH without ngspice")
    with pytest.raises(study.StudyError, match="ngspice"):
        study.simulate(study.CASES[0], "ss", tmp_path, LATCH, BIAS)


def test_missing_netlists_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "CDL", tmp_path)
    print("no built netlists")
    assert study.main(["--case", "present", "--corner", "ss"]) == 1
