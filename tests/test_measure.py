"""Waveform measurement tests"""

import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jetsam import measure
from jetsam.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

PS, NS, MV = 1e-12, 1e-9, 1e-3
FS = 1e-15

# the latch_x1 bench at VDD = 1.2 V: clock level 0.7 to 1.0 V at 1 GHz, rising at 0.5 ns + k ns; data level 0.9 to 1.2 V
PERIOD = 1 * NS
FIRST = 0.525 * NS        # first rising crossing of V(CK) - V(CKN), the middle of a 50 ps ramp at 0.5 ns
CK_LOW, CK_HIGH = 0.7, 1.0
CM = 1.05                 # common mode of Q and QN
SWING = 0.3               # settled half peak-to-peak of V(Q) - V(QN)
RAMP_CK, RAMP_Q = 50 * PS, 30 * PS
SKEW_CK = 10 * PS         # CKN ramps this much after CK: V(CK) crosses its midpoint SKEW_CK/2 before the differential
SKEW_Q = 20 * PS          # QN ramps this much after Q: V(Q) crosses its midpoint SKEW_Q/2 before the differential
KICK_RISE, KICK_TAU = 2 * PS, 20 * PS

FIGURES = ["swing_mv", "clk_q_ps", "clk_q_rise_ps", "clk_q_fall_ps",
           "clk_q_side_ps", "clk_q_side_rise_ps", "clk_q_side_fall_ps"]
LINE = re.compile(r"^(\w+) = (\S+)$")


# waveforms by construction

class Wave:
    """Holds levels[0], then ramps linearly to levels[k + 1] over ramp, centred on centres[k]"""

    def __init__(self, centres, levels, ramp):
        self.knots, self.values = [], []
        for k, centre in enumerate(centres):
            self.knots += [centre - ramp / 2, centre + ramp / 2]
            self.values += [levels[k], levels[k + 1]]
        assert all(later > earlier for earlier, later in zip(self.knots, self.knots[1:])), "the ramps overlap"

    def __call__(self, t):
        i = bisect.bisect_right(self.knots, t)
        if i == 0:
            return self.values[0]
        if i == len(self.knots):
            return self.values[-1]
        (t0, t1), (v0, v1) = self.knots[i - 1:i + 1], self.values[i - 1:i + 1]
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def sample(signals, knots, begin, end, step):
    """A table like read_table's, on a regular grid plus every knot, with times rounded to whole femtoseconds"""
    grid = set(range(round(begin / FS), round(end / FS), round(step / FS))) | {round(end / FS)}
    grid |= {round(t / FS) for t in knots if begin <= t <= end}
    time = [n * FS for n in sorted(grid)]
    return {"time": time, **{name: [signal(t) for t in time] for name, signal in signals.items()}}


def clock(edges, period):
    """V(CK) and V(CKN) whose difference rises through zero at each edge and falls half a period later"""
    centres = sorted([edge - SKEW_CK / 2 for edge in edges] + [edge + period / 2 - SKEW_CK / 2 for edge in edges])
    levels = [(CK_LOW, CK_HIGH)[i % 2] for i in range(len(centres) + 1)]
    ck = Wave(centres, levels, RAMP_CK)
    ckn = Wave([centre + SKEW_CK for centre in centres], [CK_LOW + CK_HIGH - level for level in levels], RAMP_CK)
    return ck, ckn


class SettlingClock:
    """One side of a clock that settles towards each new level with one time constant, in its periodic steady
    state, with the differential crossing rising at each edge"""

    def __init__(self, edges, period, tau, sign):
        self.period, self.tau, self.sign = period, tau, sign
        self.peak = math.tanh(period / (4 * tau))
        lag = tau * math.log(1 + self.peak)
        self.first = edges[0] - lag
        self.knots = sorted(edge - lag + half for edge in edges for half in (0, period / 2))

    def __call__(self, t):
        k = math.floor((t - self.first) / (self.period / 2))
        since = t - self.first - k * self.period / 2
        settled = (-1) ** k * (1 - (1 + self.peak) * math.exp(-since / self.tau))
        return (CK_LOW + CK_HIGH) / 2 + self.sign * (CK_HIGH - CK_LOW) / 2 * settled


class Latch:
    """The latch_x1 waveforms by construction: the output toggles after every rising clock edge, its differential
    crossing rise or fall after the edge, and each figure is known; open to edits before table() samples it"""

    def __init__(self, rise=45 * PS, fall=30 * PS, q_high=True):
        self.rise, self.fall, self.q_high = rise, fall, q_high
        self.edges = [FIRST + k * PERIOD for k in range(10)]
        self.end, self.step = 10 * NS, 10 * PS
        self.amplitude = lambda level: SWING  # half peak-to-peak of V(Q) - V(QN) while the output holds level
        self.kick = 0.0                       # common jump of Q and QN at every clock crossing, decaying
        self.q_stuck = False                  # Q held at the common mode while QN still switches
        self.clock_tau = None                 # V(CK) and V(CKN) settle with this time constant, with no skew

    def sign(self, level):
        """+1 where V(Q) - V(QN) is high while the output holds level; level k ends after edge k"""
        return (1 if self.q_high else -1) * (-1) ** level

    def delay(self, k):
        return self.rise if self.sign(k + 1) > 0 else self.fall

    def table(self):
        if self.clock_tau is None:
            ck, ckn = clock(self.edges, PERIOD)
        else:
            ck, ckn = (SettlingClock(self.edges, PERIOD, self.clock_tau, sign) for sign in (1, -1))
        crossings = [edge + self.delay(k) for k, edge in enumerate(self.edges)]
        diff = [self.sign(level) * self.amplitude(level) for level in range(len(self.edges) + 1)]
        q = Wave([t - SKEW_Q / 2 for t in crossings], [CM + x / 2 for x in diff], RAMP_Q)
        qn = Wave([t + SKEW_Q / 2 for t in crossings], [CM - x / 2 for x in diff], RAMP_Q)
        kicks = self.edges + [edge + PERIOD / 2 for edge in self.edges]

        def kick(t):
            total = 0.0
            for at in kicks:
                since = t - at
                if 0 <= since < KICK_RISE:
                    total += since / KICK_RISE
                elif since >= KICK_RISE:
                    total += math.exp(-(since - KICK_RISE) / KICK_TAU)
            return self.kick * total

        signals = {"v(ck)": ck, "v(ckn)": ckn,
                   "v(q)": (lambda t: CM + kick(t)) if self.q_stuck else (lambda t: q(t) + kick(t)),
                   "v(qn)": lambda t: qn(t) + kick(t)}
        knots = ck.knots + ckn.knots + q.knots + qn.knots + kicks + [at + KICK_RISE for at in kicks]
        fine = self.kick or self.clock_tau is not None
        return sample(signals, knots, 0.0, self.end, 1 * PS if fine else self.step)

    def expected(self):
        """The figures by construction, for a clean output of constant swing"""
        skew = SKEW_CK if self.clock_tau is None else 0.0
        side_rise, side_fall = (delay - SKEW_Q / 2 + skew / 2 for delay in (self.rise, self.fall))
        return {"swing_mv": SWING / MV, "clk_q_ps": max(self.rise, self.fall) / PS,
                "clk_q_rise_ps": self.rise / PS, "clk_q_fall_ps": self.fall / PS,
                "clk_q_side_ps": max(side_rise, side_fall) / PS,
                "clk_q_side_rise_ps": side_rise / PS, "clk_q_side_fall_ps": side_fall / PS}


def write(path, table):
    """The table as ngspice's wrdata writes it with wr_singlescale and wr_vecnames"""
    names = list(table)
    rows = [" ".join(f"{table[name][i]:.17g}" for name in names) for i in range(len(table["time"]))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def assert_figures(figures, expected):
    """Each figure within 0.5 mV or 0.5 ps of its value by construction"""
    for name, value in expected.items():
        print(f"  {name} = {figures[name]:.4f}, by construction {value:.4f}")
        assert figures[name] == pytest.approx(value, abs=0.5), name


# figures of clean and disturbed waveforms

ORDERS = {"rise slower": (45 * PS, 30 * PS), "fall slower": (30 * PS, 45 * PS)}


@pytest.mark.parametrize("q_high", [True, False], ids=["q high first", "q low first"])
@pytest.mark.parametrize("rise, fall", ORDERS.values(), ids=ORDERS.keys())
def test_clean_waveform_from_a_table(tmp_path, rise, fall, q_high):
    latch = Latch(rise, fall, q_high)
    print(f"clean: rise {rise / PS:.0f} ps, fall {fall / PS:.0f} ps, Q {'high' if q_high else 'low'} first")
    figures = measure.latch_x1(measure.read_table(write(tmp_path / "latch_x1.txt", latch.table())))
    assert list(figures) == FIGURES
    assert_figures(figures, latch.expected())


@pytest.mark.parametrize("q_high", [True, False], ids=["q high first", "q low first"])
def test_common_kick_leaves_the_swing(q_high):
    latch = Latch(60 * PS, 60 * PS, q_high)
    latch.kick = 40 * MV
    table = latch.table()
    figures = measure.latch_x1(table)

    # a single-ended max minus min over the same two half-periods reads the kick as swing
    time, q = table["time"], table["v(q)"]
    edges = measure.rising_edges(time, measure.difference(table["v(ck)"], table["v(ckn)"]), 3.5 * NS)
    low, high = measure.extremes(time, q, edges[0], edges[2])
    single = (high - low) / MV
    print(f"kick 40 mV, Q {'high' if q_high else 'low'} first: swing {figures['swing_mv']:.3f} mV, "
          f"single-ended {single:.3f} mV")
    assert single - SWING / MV == pytest.approx(40, abs=1)
    assert figures["swing_mv"] == pytest.approx(SWING / MV, abs=1)
    assert figures["clk_q_rise_ps"] == pytest.approx(60, abs=0.5)
    assert figures["clk_q_fall_ps"] == pytest.approx(60, abs=0.5)


def test_single_pole_output_swing_is_its_peak():
    period, tau, lag = NS / 3, 100 * PS, 40 * PS
    edges = [3.6 * NS + k * period for k in range(6)]
    peak = SWING * math.tanh(period / (2 * tau))
    reversals = [edge + lag for edge in edges]

    def diff(t):
        """The periodic steady state: from -peak towards +SWING, or back, from lag after each edge"""
        k = math.floor((t - reversals[0]) / period)
        since = t - (reversals[0] + k * period)
        return (-1) ** k * (SWING - (SWING + peak) * math.exp(-since / tau))

    ck, ckn = clock(edges, period)
    signals = {"v(ck)": ck, "v(ckn)": ckn, "v(q)": lambda t: CM + diff(t) / 2, "v(qn)": lambda t: CM - diff(t) / 2}
    table = sample(signals, ck.knots + ckn.knots + reversals, 3.0 * NS, edges[-1] + 0.4 * period, 1 * PS)
    figures = measure.latch_x1(table)

    # the level just before each edge is below the peak, which comes lag after the edge
    before_edge = SWING - (SWING + peak) * math.exp(-(period - lag) / tau)
    delay = lag + tau * math.log((SWING + peak) / SWING)
    print(f"3 GHz, tau 100 ps: peak {peak / MV:.3f} mV, before the edge {before_edge / MV:.3f} mV, "
          f"swing {figures['swing_mv']:.3f} mV; delay {delay / PS:.3f} ps, clk_q {figures['clk_q_ps']:.3f} ps")
    assert peak - before_edge > 5 * MV
    assert figures["swing_mv"] == pytest.approx(peak / MV, abs=0.5)
    assert figures["clk_q_rise_ps"] == pytest.approx(delay / PS, abs=0.5)
    assert figures["clk_q_fall_ps"] == pytest.approx(delay / PS, abs=0.5)


@pytest.mark.parametrize("smaller", ["first", "last"])
def test_least_swing_is_reported(smaller):
    # rising edges 3 to 9 follow the start; the window from edge k holds levels k, k + 1 and k + 2
    small, large = 0.25, SWING
    latch = Latch(30 * PS, 30 * PS)
    latch.amplitude = (lambda level: small if level <= 5 else large) if smaller == "first" else \
                      (lambda level: small if level >= 7 else large)
    figures = measure.latch_x1(latch.table())
    print(f"smaller swing {smaller}: {figures['swing_mv']:.3f} mV")
    assert figures["swing_mv"] == pytest.approx(small / MV, abs=0.5)


@pytest.mark.parametrize("order", ORDERS)
def test_settling_clock_midpoint(order):
    # The side method samples V(CK) a quarter period after each of its edges, where a clock that settles with one
    # time constant stands equally far from both levels, so its midpoint is exact.
    latch = Latch(*ORDERS[order])
    latch.clock_tau = 100 * PS
    table = latch.table()
    ck = table["v(ck)"]
    print(f"clock settling with 100 ps, {order}: V(CK) from {min(ck):.4f} to {max(ck):.4f} V")
    figures = measure.latch_x1(table)
    assert_figures(figures, latch.expected())


# A delay near the redrawn latch's clock-to-output puts the output mid-switch a tenth of a period after each edge.
SLOW = {"rise slower": (130 * PS, 110 * PS), "fall slower": (110 * PS, 130 * PS)}


@pytest.mark.parametrize("order", SLOW)
def test_side_delay_of_a_slow_output(order):
    latch = Latch(*SLOW[order])
    print(f"clock to output {SLOW[order][0] / PS:.0f} ps rising and {SLOW[order][1] / PS:.0f} ps falling")
    assert_figures(measure.latch_x1(latch.table()), latch.expected())


# limits

@pytest.mark.parametrize("shift, edges", [(-1 * PS, 3), (1 * PS, 2)], ids=["3 edges", "2 edges"])
def test_three_rising_edges_are_needed(shift, edges):
    latch = Latch()
    latch.end = latch.edges[-1] + PERIOD / 4 + 1 * PS  # the side method reads V(CK) a quarter period past the last edge
    start = latch.edges[-3] + shift
    print(f"start {start / NS:.3f} ns: {edges} rising edges after it")
    if edges == 3:
        assert_figures(measure.latch_x1(latch.table(), start=start), latch.expected())
    else:
        with pytest.raises(MeasureError, match="only 2 rising clock edges after"):
            measure.latch_x1(latch.table(), start=start)


def edge_table(reference, output, edges):
    """Reference and output from -1 to 1 V, each starting low and ramping over 10 ps at each of its times in turn"""
    waves = {name: Wave(sorted(centres), [(-1.0, 1.0)[i % 2] for i in range(len(centres) + 1)], 10 * PS)
             for name, centres in (("reference", reference), ("output", output))}
    return sample(waves, [knot for wave in waves.values() for knot in wave.knots], 0.0, edges[-1] + PERIOD, 1 * PS)


@pytest.mark.parametrize("late", [-1 * PS, 1 * PS], ids=["just before the next edge", "just after it"])
def test_output_must_switch_before_the_next_edge(late):
    edges = [1 * NS, 2 * NS, 3 * NS]
    table = edge_table([edges[0], edges[0] + PERIOD / 2, edges[1], edges[1] + PERIOD / 2],
                       [edges[1] + late, edges[1] + 300 * PS], edges)
    arguments = (table["time"], table["reference"], table["output"], edges)
    print(f"output rises {late / PS:+.0f} ps from the next edge")
    if late < 0:
        rise, fall = measure.edge_delays(*arguments)
        assert (rise / PS, fall / PS) == (pytest.approx(999, abs=0.5), pytest.approx(300, abs=0.5))
    else:
        with pytest.raises(MeasureError, match="the output does not switch between the edges at 1e-09 and 2e-09 s"):
            measure.edge_delays(*arguments)


@pytest.mark.parametrize("offset", [499 * PS, -499 * PS, 501 * PS],
                         ids=["499 ps after", "499 ps before", "501 ps after"])
def test_reference_crossing_within_half_a_period(offset):
    edges = [1 * NS, 2 * NS, 3 * NS]
    table = edge_table([edge + offset + half for edge in edges[:2] for half in (0, PERIOD / 2)],
                       [edge + offset + 200 * PS for edge in edges[:2]], edges)
    arguments = (table["time"], table["reference"], table["output"], edges)
    print(f"reference crosses {offset / PS:+.0f} ps from each edge")
    if abs(offset) < PERIOD / 2:
        rise, fall = measure.edge_delays(*arguments)
        assert (rise / PS, fall / PS) == (pytest.approx(200, abs=0.5), pytest.approx(200, abs=0.5))
    else:
        with pytest.raises(MeasureError, match="the reference does not cross 0 near the edge at 1e-09 s"):
            measure.edge_delays(*arguments)


# samples on an uneven grid that does not start at zero, one segment rising and one falling
GRID = [1 * NS, 2 * NS, 4 * NS]
LEVELS = [0.2, 0.6, -0.2]


@pytest.mark.parametrize("when, expected", [
    pytest.param(1 * NS, 0.2, id="first sample"),
    pytest.param(1.25 * NS, 0.3, id="rising segment"),
    pytest.param(2 * NS, 0.6, id="middle sample"),
    pytest.param(2.5 * NS, 0.4, id="falling segment"),
    pytest.param(3.5 * NS, 0.0, id="late in the falling segment"),
    pytest.param(4 * NS, -0.2, id="last sample"),
])
def test_value_between_samples(when, expected):
    value = measure.value_at(GRID, LEVELS, when)
    print(f"at {when / NS:.2f} ns: {value:.6f} V, by construction {expected} V")
    assert value == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("when", [1 * NS - 1 * PS, 4 * NS + 1 * PS], ids=["just before", "just after"])
def test_value_outside_the_waveform_fails(when):
    with pytest.raises(MeasureError, match="lies outside the waveform"):
        measure.value_at(GRID, LEVELS, when)


@pytest.mark.parametrize("values, found", [
    pytest.param([0.25, 0.75], [(0.5, 1)], id="plain crossing"),
    pytest.param([0.25, 0.5, 0.75], [(1.0, 1)], id="up through the level"),
    pytest.param([0.75, 0.5, 0.25], [(1.0, -1)], id="down through the level"),
    pytest.param([0.25, 0.5, 0.5, 0.75], [(1.0, 1)], id="up through a flat at the level"),
    pytest.param([0.25, 0.5, 0.25], [], id="touch from below"),
    pytest.param([0.75, 0.5, 0.75], [], id="touch from above"),
    pytest.param([0.25, 0.5, 0.5, 0.25], [], id="flat touch from below"),
    pytest.param([0.75, 0.5, 0.5, 0.75], [], id="flat touch from above"),
])
def test_touch_is_not_a_crossing(values, found):
    print(f"crossings of 0.5 in {values}")
    assert measure.crossings([float(i) for i in range(len(values))], values, level=0.5) == found


def test_output_that_never_toggles_has_no_midpoint():
    print("Q held at the common mode, QN still switching")
    latch = Latch()
    latch.q_stuck = True
    with pytest.raises(MeasureError, match="the waveform holds one level at every sample; it has no midpoint"):
        measure.latch_x1(latch.table())


# missing and garbled tables

HEADER = "time v(ck) v(ckn) v(q) v(qn)"
ROW = "0 0.7 1.0 1.2 0.9"
LATER = "1e-12 0.7 1.0 1.2 0.9"


def bad(at, field):
    """The table with one field of its second row replaced"""
    return f"{HEADER}\n{ROW}\n{LATER.replace(at, field, 1)}\n"


# text (None: no file), message fragment, line it names, whether it names the file
TABLES = {
    "missing file": (None, "cannot read the waveform table (No such file or directory)", None, True),
    "empty": ("", "the waveform table is empty", None, True),
    "blank lines only": ("\n  \n\t\n", "the waveform table is empty", None, True),
    "header only": (HEADER + "\n", "the waveform table holds fewer than two points", None, True),
    "one row": (f"{HEADER}\n{ROW}\n", "the waveform table holds fewer than two points", None, True),
    "header of one name": ("time\n0\n1e-12\n", "the header must name the scale and each vector once", 1, True),
    "duplicate names": ("\n\ntime v(q) v(q)\n0 1 1\n1e-12 1 1\n", "the header must name the scale and each vector once",
                        3, True),
    "ragged line": (f"{HEADER}\n{ROW}\n1e-12 0.7 1.0 1.2\n", "4 fields, the header names 5", 3, True),
    "not a number": (bad("1.2", "1.2V"), "'1.2V' is not a number", 3, True),
    "nan": (bad("1.2", "nan"), "'nan' is not finite", 3, True),
    "inf": (bad("1.2", "-inf"), "'-inf' is not finite", 3, True),
    "overflow": (bad("1.2", "1e999"), "'1e999' is not finite", 3, True),
    "time repeats": (bad("1e-12", "0"), "the scale time does not increase on every line", None, True),
    "time falls": (bad("1e-12", "-1e-12"), "the scale time does not increase on every line", None, True),
    "no v(qn)": (f"time v(ck) v(ckn) v(q)\n{ROW[:-4]}\n{LATER[:-4]}\n",
                 "the waveform table has no vector v(qn); it has time, v(ck), v(ckn), v(q)", None, False),
    "no header": (f"{ROW}\n{LATER}\n{LATER.replace('1e-12', '2e-12')}\n", "the waveform table has no vector time",
                  None, False),
}


@pytest.mark.parametrize("text, fragment, line, names_file", TABLES.values(), ids=TABLES.keys())
def test_bad_table_fails(tmp_path, capsys, text, fragment, line, names_file):
    path = tmp_path / "latch_x1.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError) as caught:
        measure.latch_x1(measure.read_table(path))
    message = str(caught.value)
    print(f"{message}")
    assert fragment in message
    if names_file:
        assert message.startswith(f"{path}{f', line {line}' if line else ''}: ")
    assert measure.main(["latch_x1", str(path)]) == 1
    named = message if message.startswith(str(path)) else f"{path}: {message}"
    assert capsys.readouterr().err == f"jetsam.measure: latch_x1: {named}\n"


def test_table_that_is_not_text_fails(tmp_path):
    path = tmp_path / "latch_x1.txt"
    path.write_bytes(f"{HEADER}\n{ROW}\n".encode() + b"\xff\xfe\n")
    with pytest.raises(MeasureError, match=re.escape(str(path))):
        measure.read_table(path)


# command line

def figures_printed(out):
    lines = out.splitlines()
    assert all(LINE.match(line) for line in lines), out
    return {LINE.match(line)[1]: float(LINE.match(line)[2]) for line in lines}


def test_main_reads_the_signoff_table(tmp_path, monkeypatch, capsys):
    latch = Latch()
    write(tmp_path / "latch_x1.txt", latch.table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["latch_x1"]) == 0
    out = capsys.readouterr().out
    print(out, end="")
    figures = figures_printed(out)
    assert list(figures) == FIGURES
    assert_figures(figures, latch.expected())


def test_main_table_argument_wins_over_signoff_dir(tmp_path, monkeypatch, capsys):
    path = write(tmp_path / "elsewhere.txt", Latch().table())
    (tmp_path / "signoff").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert measure.main(["latch_x1", str(path)]) == 0
    assert list(figures_printed(capsys.readouterr().out)) == FIGURES
    assert measure.main(["latch_x1"]) == 1
    assert f"{tmp_path / 'signoff' / 'latch_x1.txt'}: cannot read the waveform table" in capsys.readouterr().err
    print("TABLE given: read; SIGNOFF_DIR holding no table and no TABLE: exit 1")


USAGE = "usage: python -m jetsam.measure {latch_x1,latch_x1_div2,buf_x1,s2d,cml2cmos,chain} [TABLE]\n"
NO_TABLE = "jetsam.measure: name the table, or run under signoff with SIGNOFF_DIR set\n"


@pytest.mark.parametrize("argv, signoff_dir, err", [
    pytest.param([], "signoff", USAGE, id="no bench"),
    pytest.param(["nobench"], "signoff", USAGE, id="unknown bench"),
    pytest.param(["latch_x1", "a.txt", "b.txt"], "signoff", USAGE, id="too many arguments"),
    pytest.param(["latch_x1"], None, NO_TABLE, id="no TABLE, no SIGNOFF_DIR"),
    pytest.param(["latch_x1"], "", NO_TABLE, id="no TABLE, empty SIGNOFF_DIR"),
])
def test_main_usage_error(monkeypatch, capsys, argv, signoff_dir, err):
    if signoff_dir is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", signoff_dir)
    assert measure.main(argv) == 2
    captured = capsys.readouterr()
    print(f"main({argv}), SIGNOFF_DIR {signoff_dir!r}: exit 2")
    assert (captured.out, captured.err) == ("", err)


def test_module_runs_as_a_command(tmp_path):
    path = write(tmp_path / "latch_x1.txt", Latch().table())
    for arguments, code in ((["latch_x1", str(path)], 0), ([], 2)):
        done = subprocess.run([sys.executable, "-m", "jetsam.measure", *arguments],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)
        print(f"python -m jetsam.measure {' '.join(arguments)}: exit {done.returncode}")
        assert done.returncode == code, done.stderr
        if code == 0:
            assert list(figures_printed(done.stdout)) == FIGURES


# the divide-by-two bench: both dividers rise at 0.525 ns + k periods, judged from 3.5 ns to the end at 14 ns

START, END = 3.5 * NS, 14 * NS
TOP = 0.4 * NS            # the second divider's clock period, 2.5 GHz
DIV2_FIGURES = ["divides_1g", "divides_top", "top_ghz", "swing_mv", "clk_q_ps", "clk_q_rise_ps", "clk_q_fall_ps",
                "swing_top_mv"]


class Divider:
    """One divider of the latch_x1_div2 bench by construction: V(Q) - V(QN) starts high and toggles after every
    falling crossing of V(CK) - V(CKN), rise or fall later; open to edits before waves() samples it"""

    def __init__(self, period, rise=110 * PS, fall=100 * PS, amplitude=SWING):
        self.period = period
        self.edges = [FIRST + k * period for k in range(math.ceil((END - FIRST) / period))]
        self.launches = [edge + period / 2 for edge in self.edges if edge + period / 2 < END]
        self.toggles = [launch + (fall if k % 2 == 0 else rise) for k, launch in enumerate(self.launches)]
        self.amplitude = lambda begin: amplitude  # half peak-to-peak of V(Q) - V(QN) in a level that begins then
        self.stuck = False                        # Q and QN both held at the common mode

    def judged(self):
        """Indices of the toggles due in the whole clock periods after the start"""
        return [k for k, launch in enumerate(self.launches[:-1]) if launch >= START]

    def waves(self, suffix):
        ck, ckn = clock(self.edges, self.period)
        begins = [0.0] + self.toggles
        diff = [(-1) ** j * self.amplitude(begin) for j, begin in enumerate(begins)]
        q = Wave([t - SKEW_Q / 2 for t in self.toggles], [CM + x / 2 for x in diff], RAMP_Q)
        qn = Wave([t + SKEW_Q / 2 for t in self.toggles], [CM - x / 2 for x in diff], RAMP_Q)
        if self.stuck:
            q = qn = lambda t: CM
        signals = {f"v(ck{suffix})": ck, f"v(ckn{suffix})": ckn, f"v(q{suffix})": q, f"v(qn{suffix})": qn}
        return signals, ck.knots + ckn.knots + ([] if self.stuck else q.knots + qn.knots)


def div2_table(one=None, top=None):
    one, top = one or Divider(PERIOD), top or Divider(TOP)
    signals, knots = one.waves("")
    signals_top, knots_top = top.waves("top")
    return sample({**signals, **signals_top}, knots + knots_top, 0.0, END, 10 * PS)


@pytest.mark.parametrize("rise, fall", [(110 * PS, 100 * PS), (100 * PS, 110 * PS)], ids=["rise slower", "fall slower"])
def test_divider_clean(tmp_path, rise, fall):
    table = div2_table(Divider(PERIOD, rise, fall))
    figures = measure.latch_x1_div2(measure.read_table(write(tmp_path / "latch_x1_div2.txt", table)))
    print(f"clean: rise {rise / PS:.0f} ps, fall {fall / PS:.0f} ps: {figures}")
    assert list(figures) == DIV2_FIGURES
    assert (figures["divides_1g"], figures["divides_top"]) == (1, 1)
    assert figures["top_ghz"] == pytest.approx(2.5, abs=1e-6)
    assert_figures(figures, {"swing_mv": SWING / MV, "swing_top_mv": SWING / MV, "clk_q_ps": max(rise, fall) / PS,
                             "clk_q_rise_ps": rise / PS, "clk_q_fall_ps": fall / PS})


def miss(divider, k):
    del divider.toggles[k]


def twice(divider, k):
    divider.toggles.insert(k + 1, (divider.toggles[k] + divider.launches[k + 1]) / 2)


def swing(millivolts):
    def edit(divider, k):
        divider.amplitude = lambda begin: millivolts * MV
    return edit


def stuck(divider, k):
    divider.stuck = True


# edit of one judged period, verdict
CASES = {
    "divides": (lambda divider, k: None, 1),
    "misses one toggle": (miss, 0),
    "toggles twice in one period": (twice, 0),
    "190 mV swing": (swing(190), 0),
    "199 mV swing": (swing(199), 0),
    "201 mV swing": (swing(201), 1),
    "210 mV swing": (swing(210), 1),
    "stuck": (stuck, 0),
}


@pytest.mark.parametrize("where", ["first", "last"], ids=["first judged period", "last judged period"])
@pytest.mark.parametrize("edit, verdict", CASES.values(), ids=CASES.keys())
def test_top_divider_verdict(edit, verdict, where):
    top = Divider(TOP)
    judged = top.judged()
    edit(top, judged[0] if where == "first" else judged[-1])
    figures = measure.latch_x1_div2(div2_table(top=top))
    print(f"top-rate divider, {where} judged period: divides_top {figures['divides_top']}, "
          f"swing {figures['swing_top_mv']:.3f} mV")
    assert (figures["divides_1g"], figures["divides_top"]) == (1, verdict)


@pytest.mark.parametrize("edit, verdict", CASES.values(), ids=CASES.keys())
def test_one_gigahertz_divider_verdict(edit, verdict):
    one = Divider(PERIOD)
    k = one.judged()[3]
    edit(one, k)
    if edit in (miss, stuck):
        # A period without a toggle leaves no clock-to-output delay to read, so the bench fails.
        with pytest.raises(MeasureError, match="^1 GHz divider: the output does not switch between the edges at"):
            measure.latch_x1_div2(div2_table(one))
        print("1 GHz divider without a toggle in a period: no delay, MeasureError")
        return
    figures = measure.latch_x1_div2(div2_table(one))
    print(f"1 GHz divider: divides_1g {figures['divides_1g']}, swing {figures['swing_mv']:.3f} mV")
    assert (figures["divides_1g"], figures["divides_top"]) == (verdict, 1)


def test_miss_before_the_start_is_not_judged():
    one, top = Divider(PERIOD), Divider(TOP)
    for divider in (one, top):
        miss(divider, 1)
    figures = measure.latch_x1_div2(div2_table(one, top))
    print(f"a toggle missed at {one.launches[1] / NS:.3f} and {top.launches[1] / NS:.3f} ns: {figures}")
    assert (figures["divides_1g"], figures["divides_top"]) == (1, 1)


@pytest.mark.parametrize("smaller", ["first", "last"])
def test_least_swing_decides(smaller):
    # the first judged window runs from 4.025 to 6.025 ns, the last from 11.025 to 13.025 ns
    one = Divider(PERIOD)
    small, large = 190 * MV, SWING
    one.amplitude = (lambda begin: small if begin < 6 * NS else large) if smaller == "first" else \
                    (lambda begin: small if begin > 10 * NS else large)
    figures = measure.latch_x1_div2(div2_table(one))
    print(f"190 mV in the {smaller} judged periods: swing {figures['swing_mv']:.3f} mV, "
          f"divides_1g {figures['divides_1g']}")
    assert figures["swing_mv"] == pytest.approx(190, abs=0.5)
    assert figures["divides_1g"] == 0


@pytest.mark.parametrize("shift, periods", [(-1 * PS, 8), (1 * PS, 7)], ids=["8 periods", "7 periods"])
def test_eight_whole_periods_are_needed(shift, periods):
    table = div2_table()
    time, launch, q, qn = table["time"], *measure.divider_waves(table, "")
    start = Divider(PERIOD).launches[-9] + shift
    print(f"start {start / NS:.3f} ns: {periods} whole clock periods after it")
    if periods == 8:
        divides, _, edges = measure.division(time, launch, q, qn, start)
        assert (divides, len(edges)) == (1, 9)
    else:
        with pytest.raises(MeasureError, match="only 7 whole clock periods after .* at least 8 are needed"):
            measure.division(time, launch, q, qn, start)
        with pytest.raises(MeasureError, match="^1 GHz divider: only 7 whole clock periods"):
            measure.latch_x1_div2(table, start=start)


@pytest.mark.parametrize("found, result", [
    pytest.param([(1.5, 1), (2.5, -1), (3.5, 1)], True, id="once each, alternating"),
    pytest.param([(1.5, 1), (2.5, 1), (3.5, -1)], False, id="same sense twice"),
    pytest.param([(1.5, 1), (2.0, -1), (3.5, 1)], True, id="on an edge, in the later period"),
    pytest.param([(1.5, 1), (3.5, -1)], False, id="one period empty"),
    pytest.param([(1.5, 1), (2.2, -1), (2.7, 1), (3.5, -1)], False, id="two in one period"),
])
def test_toggles_once_per_period(found, result):
    print(f"crossings {found} between edges 1, 2, 3 and 4")
    assert measure.toggles_once_per_period(found, [1.0, 2.0, 3.0, 4.0]) is result


@pytest.mark.parametrize("vector", ["v(ck)", "v(qn)", "v(ckntop)", "v(qtop)"])
def test_div2_table_missing_a_vector_fails(tmp_path, capsys, vector):
    table = div2_table()
    del table[vector]
    path = write(tmp_path / "latch_x1_div2.txt", table)
    assert measure.main(["latch_x1_div2", str(path)]) == 1
    err = capsys.readouterr().err
    print(err, end="")
    assert err.startswith(f"jetsam.measure: latch_x1_div2: {path}: the waveform table has no vector {vector}; ")


@pytest.mark.parametrize("text, fragment", [
    pytest.param(None, ": cannot read the waveform table", id="missing file"),
    pytest.param("time v(ck)\n0 0.7\n", ": the waveform table holds fewer than two points", id="one row"),
    pytest.param("time v(ck) v(ckn)\n0 0.7 1.0\n1e-12 0.7 oops\n", ", line 3: 'oops' is not a number",
                 id="garbled field"),
])
def test_div2_unreadable_table_fails(tmp_path, capsys, text, fragment):
    path = tmp_path / "latch_x1_div2.txt"
    if text is not None:
        path.write_text(text)
    assert measure.main(["latch_x1_div2", str(path)]) == 1
    err = capsys.readouterr().err
    print(err, end="")
    assert err.startswith(f"jetsam.measure: latch_x1_div2: {path}{fragment}")


def test_div2_runs_under_signoff(tmp_path):
    write(tmp_path / "latch_x1_div2.txt", div2_table())
    done = subprocess.run([sys.executable, "-m", "jetsam.measure", "latch_x1_div2"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(f"python -m jetsam.measure latch_x1_div2 under SIGNOFF_DIR: exit {done.returncode}\n{done.stdout}", end="")
    assert done.returncode == 0, done.stderr
    figures = figures_printed(done.stdout)
    assert list(figures) == DIV2_FIGURES
    assert (figures["divides_1g"], figures["divides_top"], figures["top_ghz"]) == (1, 1, 2.5)
