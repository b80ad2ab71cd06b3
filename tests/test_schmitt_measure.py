"""Waveform figures of the Schmitt-trigger benches, on synthetic waveforms"""

import math

import pytest

from jetsam import schmitt
from jetsam.measure import MeasureError

VDD = 1.2


def hysteretic(source, rising, falling, start_high=False):
    """An ideal Schmitt output of source with thresholds rising and falling"""
    high, out = start_high, []
    for value in source:
        if not high and value >= rising:
            high = True
        elif high and value <= falling:
            high = False
        out.append(VDD if high else 0.0)
    return out


def slow_table(rising=0.69, falling=0.52, sine_extra=0.002, points=4001):
    time = [i * 1.05e-6 / (points - 1) for i in range(points)]
    triangle = [VDD * (t / 0.5e-6 if t <= 0.5e-6 else max(0.0, 2 - t / 0.5e-6)) for t in time]
    sine = [VDD / 2 - VDD / 2 * math.cos(2 * math.pi * 1e6 * t) for t in time]
    table = {"time": time, "v(vdd)": [VDD] * points, "v(tri)": triangle,
             "v(ytri)": hysteretic(triangle, rising, falling),
             "v(sin)": sine, "v(ysin)": hysteretic(sine, rising + sine_extra, falling - sine_extra)}
    for unit, output in (("xtri", "v(ytri)"), ("xsin", "v(ysin)")):
        table[f"v({unit}.b1)"] = list(table[output])
        table[f"v({unit}.b2)"] = [0.0] * points
        table[f"@q.{unit}.xq1.qnpn13g2[ic]"] = [1e-3] * points
        table[f"@q.{unit}.xq2.qnpn13g2[ic]"] = [1e-3] * points
    return table


def pulse(time, delay_rise=0.0, delay_fall=0.0):
    """The bench's edges (VDD from 1 to 9 ns and from 17 to 25 ns, 50 ps ramps) moved later by the delays"""
    def value(t):
        for start, stop in ((1e-9, 9e-9), (17e-9, 25e-9)):
            up, down = start + delay_rise, stop + delay_fall
            if up <= t < up + 50e-12:
                return VDD * (t - up) / 50e-12
            if up + 50e-12 <= t < down:
                return VDD
            if down <= t < down + 50e-12:
                return VDD * (1 - (t - down) / 50e-12)
        return 0.0
    return [value(t) for t in time]


def fast_table(delays=((200e-12, 300e-12), (280e-12, 340e-12), (770e-12, 560e-12)), points=8001):
    time = [i * 40e-9 / (points - 1) for i in range(points)]
    table = {"time": time, "v(vdd)": [VDD] * points, "v(edge)": pulse(time)}
    for output, (rise, fall) in zip(("yb", "y05", "ym"), delays):
        table[f"v({output})"] = pulse(time, rise, fall)
    for output in ("ypwb", "ypw", "ypwm"):
        table[f"v({output})"] = [0.0] * points
    for unit, output in zip(schmitt.FAST_UNITS, schmitt.FAST_OUTPUTS):
        table[f"v({unit}.b1)"] = list(table[f"v({output})"])
        table[f"v({unit}.b2)"] = [0.0] * points
        table[f"@q.{unit}.xq1.qnpn13g2[ic]"] = [1e-3] * points
        table[f"@q.{unit}.xq2.qnpn13g2[ic]"] = [1e-3] * points
    return table


@pytest.fixture(scope="module")
def fast():
    return fast_table()


# thresholds and hysteresis

def test_thresholds_and_hysteresis(fast):
    figures = schmitt.schmitt(fast, slow_table(0.69, 0.52))
    print({name: round(value, 4) for name, value in figures.items()})
    assert figures["vt_rise_v"] == pytest.approx(0.69, abs=1e-3)
    assert figures["vt_fall_v"] == pytest.approx(0.52, abs=1e-3)
    assert figures["hyst_tri_mv"] == pytest.approx(170, abs=2)
    assert figures["hyst_sine_mv"] == pytest.approx(174, abs=2)


@pytest.mark.parametrize("rising, falling, offset", [(0.70, 0.55, 100), (0.65, 0.45, 150)])
def test_offset_is_the_larger_side(fast, rising, falling, offset):
    figures = schmitt.schmitt(fast, slow_table(rising, falling))
    print(f"VT+ {rising}, VT- {falling}: offset {figures['vt_offset_max_mv']:.1f} mV")
    assert figures["vt_offset_max_mv"] == pytest.approx(offset, abs=1.5)


def test_chattering_output_fails(fast):
    slow = slow_table()
    output = slow["v(ytri)"]
    first = output.index(VDD)
    output[first + 5:first + 10] = [0.0] * 5
    with pytest.raises(MeasureError, match="triangle: .*exactly one of each"):
        schmitt.schmitt(fast, slow)


def test_output_that_never_switches_fails(fast):
    slow = slow_table()
    slow["v(ysin)"] = [0.0] * len(slow["time"])
    with pytest.raises(MeasureError, match="sine: .*0 times upward"):
        schmitt.schmitt(fast, slow)


# delays at each load

def test_delays_at_each_load(fast):
    figures = schmitt.schmitt(fast, slow_table())
    for name, expected in (("delay_blk_rise_ps", 200), ("delay_blk_fall_ps", 300), ("delay_blk_ps", 300),
                           ("delay_rise_ps", 280), ("delay_fall_ps", 340),
                           ("delay_cmax_rise_ps", 770), ("delay_cmax_fall_ps", 560), ("delay_cmax_ps", 770)):
        print(f"{name}: {figures[name]:.2f} ps against {expected}")
        assert figures[name] == pytest.approx(expected, abs=1)


def test_supplies_must_agree(fast):
    slow = slow_table()
    slow["v(vdd)"] = [1.08] * len(slow["time"])
    with pytest.raises(MeasureError, match="different supplies"):
        schmitt.schmitt(fast, slow)


# npn13G2 stress and collector current

def stressed(q1_vce=0.0, q2_vce=0.0, q1_veb=0.0, q2_veb=0.0, peak=None):
    """A fast table whose xdb unit carries the given excursions on top of the plain waveforms"""
    table = fast_table()
    length = len(table["time"])
    middle = length // 2
    y, b1, b2 = list(table["v(yb)"]), list(table["v(xdb.b1)"]), list(table["v(xdb.b2)"])
    y[middle] = -q1_vce if q1_vce else y[middle]
    y[middle + 1] = VDD + q2_vce if q2_vce else y[middle + 1]
    b1[middle + 2] = y[middle + 2] - q1_veb if q1_veb else b1[middle + 2]
    b2[middle + 3] = -q2_veb if q2_veb else b2[middle + 3]
    table.update({"v(yb)": y, "v(xdb.b1)": b1, "v(xdb.b2)": b2})
    if peak:
        unit, device, value = peak
        current = list(table[f"@q.{unit}.xq{device}.qnpn13g2[ic]"])
        current[middle] = value
        table[f"@q.{unit}.xq{device}.qnpn13g2[ic]"] = current
    return table


@pytest.mark.parametrize("q1_vce, q2_vce, expected", [(0.10, 0.05, VDD + 0.10), (0.05, 0.10, VDD + 0.10)],
                         ids=["Q1 larger", "Q2 larger"])
def test_vce_is_the_larger_device(q1_vce, q2_vce, expected):
    # the delays shift the yb edges, so rebuild the slow table alone
    figures = schmitt.schmitt(stressed(q1_vce=q1_vce, q2_vce=q2_vce), slow_table(), npn_emitters=2)
    print(f"Q1 {q1_vce} V over, Q2 {q2_vce} V over: vce_max_v {figures['vce_max_v']:.4f}")
    assert figures["vce_max_v"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("q1_veb, q2_veb, expected", [(0.30, 0.10, 0.30), (0.10, 0.30, 0.30)],
                         ids=["Q1 larger", "Q2 larger"])
def test_reverse_veb_is_the_larger_device(q1_veb, q2_veb, expected):
    figures = schmitt.schmitt(stressed(q1_veb=q1_veb, q2_veb=q2_veb), slow_table(), npn_emitters=2)
    print(f"Q1 {q1_veb} V, Q2 {q2_veb} V reverse: veb_rev_max_v {figures['veb_rev_max_v']:.4f}")
    assert figures["veb_rev_max_v"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("node, expected", [("v(xdb.b1)", 1.33), ("v(yb)", 1.25)])
def test_node_peak_over_the_units(node, expected):
    table = fast_table()
    values = list(table[node])
    values[len(values) // 2] = expected
    table[node] = values
    figures = schmitt.schmitt(table, slow_table(), npn_emitters=2)
    print(f"{node} peaks at {expected} V: node_max_v {figures['node_max_v']}")
    assert figures["node_max_v"] == pytest.approx(expected)


def test_forward_base_is_not_reverse_stress():
    # Q1's base above Y and Q2's base above VSS are forward, so the reading stays at the plain waveforms' zero
    figures = schmitt.schmitt(stressed(q1_veb=-0.8, q2_veb=-0.8), slow_table(), npn_emitters=2)
    assert figures["veb_rev_max_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("peak, edge", [(("xdm", 1, 8e-3), 4.0), (("xpwm", 2, 8e-3), 0.5)],
                         ids=["on the edges into cmax", "on REFIN into cmax"])
def test_collector_peak_per_emitter(peak, edge):
    figures = schmitt.schmitt(stressed(peak=peak), slow_table(), npn_emitters=2)
    print(f"peak {peak}: ic_max_ma {figures['ic_max_ma']:.3f}, ic_edge_cmax_ma {figures['ic_edge_cmax_ma']:.3f}")
    assert figures["ic_max_ma"] == pytest.approx(4.0)
    assert figures["ic_edge_cmax_ma"] == pytest.approx(edge)


def test_missing_base_vector_fails():
    table = fast_table()
    del table["v(xdm.b2)"]
    with pytest.raises(MeasureError, match="no vector v\\(xdm.b2\\)"):
        schmitt.schmitt(table, slow_table(), npn_emitters=2)


# emitter count from the cells' netlist

NETLIST = """* cells
.subckt jd_schm_bicmos A Y VDD VSS
XQ1 VDD b1 Y VSS npn13g2 nx={first}
XQ2 Y b2 VSS VSS npn13g2 nx={second}
.ends
.subckt other A Y
XQ1 A Y 0 0 npn13g2 nx=7
.ends
"""


def test_emitters_read_from_the_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(first=3, second=3))
    assert schmitt.emitters(path, "jd_schm_bicmos") == 3


@pytest.mark.parametrize("first, second, says", [(2, 3, "emitter counts \\[2, 3\\]"), ("x", 2, "no emitter count")])
def test_emitters_refuse(tmp_path, first, second, says):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(first=first, second=second))
    with pytest.raises(MeasureError, match=says):
        schmitt.emitters(path, "jd_schm_bicmos")


def test_emitters_missing_cell_and_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(first=2, second=2))
    with pytest.raises(MeasureError, match="emitter counts \\[\\]"):
        schmitt.emitters(path, "jd_schm_cmos")
    with pytest.raises(MeasureError, match="cannot read"):
        schmitt.emitters(tmp_path / "none.spice", "jd_schm_bicmos")


# transfer curve and the command

def test_transfer_curve_halves():
    halves = schmitt.transfer_curve(slow_table(0.69, 0.52), points=100)
    rise, fall = halves["rise"], halves["fall"]
    assert len(rise) == len(fall) == 101
    assert rise[0][0] == pytest.approx(0) and rise[-1][0] == pytest.approx(VDD, abs=0.01)
    switch_up = next(a for a, y in rise if y > VDD / 2)
    switch_down = next(a for a, y in fall if y < VDD / 2)
    print(f"curve switches up at {switch_up:.3f} V and down at {switch_down:.3f} V")
    assert switch_up == pytest.approx(0.69, abs=0.02) and switch_down == pytest.approx(0.52, abs=0.02)


def write_table(path, table):
    names = list(table)
    lines = [" ".join(names)] + [" ".join(f"{table[name][i]:.9e}" for name in names)
                                  for i in range(len(table["time"]))]
    path.write_text("\n".join(lines) + "\n")


CMOS_NETLIST = """* cells
.subckt jd_schm_cmos A Y VDD VSS
X0 x A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Y x VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends
"""


def bench_folder(folder, fast, bench="schm_cmos"):
    """Every table, the netlist and the deck that a Schmitt bench leaves, on the plain waveforms"""
    slow, refin = slow_table(), window_table()
    units = [(unit, "edge" if unit.startswith("xd") else "ref", output, "vdd")
             for unit, output in zip(schmitt.FAST_UNITS, schmitt.FAST_OUTPUTS)]
    units += [(unit, f"ref_{name}", f"y_{name}", "vdd") for unit, (name, _, _) in zip(schmitt.WINDOW_UNITS, schmitt.WINDOW)]
    nodes = {"time": fast["time"], "v(vdd)": fast["v(vdd)"], "v(edge)": fast["v(edge)"]}
    nodes["v(ref)"] = [VDD / 2] * len(fast["time"])
    for unit, source, output, _ in units:
        values = fast.get(f"v({output})") or [0.0] * len(fast["time"])
        nodes[f"v({output})"] = values
        nodes.setdefault(f"v({source})", [VDD / 2] * len(fast["time"]))
        nodes[f"v({unit}.x)"] = [VDD - value for value in values]
    for unit, output in zip(schmitt.SLOW_UNITS, schmitt.SLOW_OUTPUTS):
        slow[f"v({unit}.x)"] = [VDD - value for value in slow[f"v({output})"]]
    slow_units = [("xtri", "tri", "ytri", "vdd"), ("xsin", "sin", "ysin", "vdd")]
    deck = ["bench"] + [f"{unit} {source} {output} {supply} 0 jd_schm_cmos"
                        for unit, source, output, supply in units + slow_units] + [".end"]
    write_table(folder / f"{bench}.txt", fast)
    write_table(folder / f"{bench}_slow.txt", slow)
    write_table(folder / f"{bench}_window.txt", refin)
    write_table(folder / f"{bench}_nodes.txt", nodes)
    (folder / "cells.spice").write_text(CMOS_NETLIST)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")


def test_main_prints_figures(tmp_path, capsys, fast):
    bench_folder(tmp_path, fast)
    assert schmitt.main(["schm_cmos", str(tmp_path / "schm_cmos.txt")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    for name in ("hyst_tri_mv", "delay_cmax_fall_ps", "refin_toggles", "win_pp300_duty_min", "mos_terminal_max_v"):
        assert f"{name} = " in printed
    assert "mos_terminal_max_v = 1.2\n" in printed


def test_main_fails_without_node_table(tmp_path, capsys, fast):
    bench_folder(tmp_path, fast)
    (tmp_path / "schm_cmos_nodes.txt").unlink()
    assert schmitt.main(["schm_cmos", str(tmp_path / "schm_cmos.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_fails_without_slow_table(tmp_path, capsys, fast):
    write_table(tmp_path / "schm_cmos.txt", fast)
    assert schmitt.main(["schm_cmos", str(tmp_path / "schm_cmos.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_fails_on_garbled_table(tmp_path, capsys, fast):
    write_table(tmp_path / "schm_bicmos.txt", fast)
    write_table(tmp_path / "schm_bicmos_slow.txt", slow_table())
    text = (tmp_path / "schm_bicmos_slow.txt").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "schm_bicmos_slow.txt").write_text("\n".join(text) + "\n")
    (tmp_path / "cells.spice").write_text(NETLIST.format(first=2, second=2))
    assert schmitt.main(["schm_bicmos", str(tmp_path / "schm_bicmos.txt")]) == 1
    assert "is not a number" in capsys.readouterr().err


def test_main_usage(capsys):
    assert schmitt.main(["nokit"]) == 2


# REFIN's window at 625 MHz

PERIOD = 1.6e-9


def square(time, switches, ramp=10e-12):
    """A full-swing wave through (time, sense) switches, each a linear ramp"""
    out, state, index = [], 0.0, 0
    for t in time:
        while index < len(switches) and switches[index][0] + ramp <= t:
            state = VDD if switches[index][1] > 0 else 0.0
            index += 1
        if index < len(switches) and switches[index][0] <= t:
            start, sense = switches[index]
            fraction = (t - start) / ramp
            out.append(VDD * fraction if sense > 0 else VDD * (1 - fraction))
        else:
            out.append(state)
    return out


def window_point(time, amplitude, offset, rising=0.64, falling=0.56, delay_rise=300e-12, delay_fall=300e-12,
                 stuck=False):
    """REFIN about VDD/2 + offset, starting at its low point, and an ideal trigger's output after the delays"""
    source = [VDD / 2 + offset - amplitude / 2 * math.cos(2 * math.pi * t / PERIOD) for t in time]
    if stuck:
        return source, [VDD] * len(time)
    switches, high = [], False
    for t, value in zip(time, source):
        if not high and value >= rising:
            high = True
            switches.append((t + delay_rise, 1))
        elif high and value <= falling:
            high = False
            switches.append((t + delay_fall, -1))
    return source, square(time, switches)


def window_table(overrides=None, points=16001):
    time = [i * 13 * PERIOD / (points - 1) for i in range(points)]
    table = {"time": time, "v(vdd)": [VDD] * points}
    for name, amplitude, offset in schmitt.WINDOW:
        source, output = window_point(time, amplitude, offset, **(overrides or {}).get(name, {}))
        table[f"v(ref_{name})"], table[f"v(y_{name})"] = source, output
    return table


def test_window_toggles_with_delays_and_duty():
    figures = schmitt.window(window_table({"nom": {"delay_rise": 250e-12, "delay_fall": 350e-12}}))
    print({name: round(value, 3) for name, value in figures.items() if name.startswith("win_nom")})
    assert figures["refin_toggles"] == 1
    assert all(figures[f"win_{name}_toggles"] == 1 for name, _, _ in schmitt.WINDOW)

    # Delays run from REFIN's VDD/2 crossing to Y's, so they hold the time REFIN takes to reach a threshold 40 mV
    # away and half the output's 10 ps ramp.
    lead = math.asin(0.04 / 0.2) / (2 * math.pi) * PERIOD + 5e-12
    assert figures["win_nom_delay_rise_ps"] == pytest.approx((250e-12 + lead) * 1e12, abs=2)
    assert figures["win_nom_delay_fall_ps"] == pytest.approx((350e-12 + lead) * 1e12, abs=2)

    # the high phase is half a period plus the longer falling delay
    assert figures["win_nom_duty_min"] == pytest.approx(0.5 + 100e-12 / PERIOD, abs=0.005)


@pytest.mark.parametrize("point", ["nom", "high"])
def test_window_point_stuck_fails_the_verdict(point):
    figures = schmitt.window(window_table({point: {"stuck": True}}))
    print(f"{point} stuck: refin_toggles {figures['refin_toggles']}")
    assert figures["refin_toggles"] == 0 and figures[f"win_{point}_toggles"] == 0
    assert sum(figures[f"win_{name}_toggles"] for name, _, _ in schmitt.WINDOW) == len(schmitt.WINDOW) - 1


def test_window_point_that_misses_a_threshold_does_not_toggle():
    # the 300 mV point never reaches a rising threshold 160 mV above VDD/2
    figures = schmitt.window(window_table({"pp300": {"rising": VDD / 2 + 0.16}}))
    assert figures["win_pp300_toggles"] == 0 and figures["refin_toggles"] == 0


def test_window_chatter_fails_the_point():
    table = window_table()
    output = table["v(y_low)"]
    middle = next(i for i in range(len(output) // 2, len(output)) if output[i] == VDD) + 20
    output[middle:middle + 5] = [0.0] * 5
    figures = schmitt.window(table)
    assert figures["win_low_toggles"] == 0 and figures["refin_toggles"] == 0


@pytest.mark.parametrize("first, second", [("low", "high"), ("high", "low")])
def test_window_duty_extremes_over_points(first, second):
    # a longer falling delay at one point, a longer rising delay at the other
    figures = schmitt.window(window_table({first: {"delay_fall": 500e-12}, second: {"delay_rise": 500e-12}}))
    print(f"{first} late fall, {second} late rise: duty {figures['win_duty_min']:.3f} to "
          f"{figures['win_duty_max']:.3f}")
    assert figures["win_duty_max"] == pytest.approx(figures[f"win_{first}_duty_max"])
    assert figures["win_duty_min"] == pytest.approx(figures[f"win_{second}_duty_min"])
    assert figures["win_duty_max"] > figures["win_duty_min"] + 0.05


def test_window_missing_vector_and_short_run_fail():
    table = window_table()
    del table["v(y_pp800)"]
    with pytest.raises(MeasureError, match="no vector v\\(y_pp800\\)"):
        schmitt.window(table)
    short = {name: values[:len(values) // 2] for name, values in window_table().items()}
    with pytest.raises(MeasureError, match="before 8 periods"):
        schmitt.window(short)
