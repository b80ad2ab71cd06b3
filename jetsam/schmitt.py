"""Waveform figures of the Schmitt-trigger benches"""

import os
import sys

from jetsam import ratings
from jetsam.measure import (MeasureError, column, command, crossings, extremes, following_delays, read_table,
                            supply_level, value_at)

# Offer both triggers no load above 1 pF, because jd_schm_bicmos's four emitters reach about 2.8 mA each into 1 pF
# at ff against the 3.5 mA ICMAX (benches/study/schmitt_icmax.py). The benches' .param cmax holds the same value.
MAX_CAPACITANCE_F = 1e-12

# loads: the block load (jd_s2d, the kit flop's clock pin and 10 fF), 0.5 pF and the cell's max_capacitance
LOADS = (("_blk", "yb"), ("", "y05"), ("_cmax", "ym"))
FAST_UNITS = ("xdb", "xd05", "xdm", "xpwb", "xpw", "xpwm")
FAST_OUTPUTS = ("yb", "y05", "ym", "ypwb", "ypw", "ypwm")
SLOW_UNITS = ("xtri", "xsin")
SLOW_OUTPUTS = ("ytri", "ysin")


def thresholds(time, source, output, level):
    """Source levels at the one rising and the one falling output crossing of level"""
    found = crossings(time, output, level)
    rising = [t for t, sense in found if sense > 0]
    falling = [t for t, sense in found if sense < 0]
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"the output crosses {level:.4g} V {len(rising)} times upward and {len(falling)} times "
                           "downward; exactly one of each is needed")
    return value_at(time, source, rising[0]), value_at(time, source, falling[0])


def npn_stress(table, units, outputs):
    """Largest collector-emitter and reverse emitter-base voltage of Q1 (VDD to Y) and Q2 (Y to VSS)"""
    vdd = column(table, "v(vdd)")
    vce, veb = [], []
    for unit, output in zip(units, outputs):
        y = column(table, f"v({output})")
        base1, base2 = column(table, f"v({unit}.b1)"), column(table, f"v({unit}.b2)")
        vce += [max(supply - out for supply, out in zip(vdd, y)), max(y)]
        veb += [max(out - base for out, base in zip(y, base1)), max(-base for base in base2)]
    return max(vce), max(veb)


def node_peak(table, units, outputs):
    """Largest voltage above VSS on Y, B1 or B2 of any unit"""
    peaks = []
    for unit, output in zip(units, outputs):
        for name in (f"v({output})", f"v({unit}.b1)", f"v({unit}.b2)"):
            peaks.append(max(column(table, name)))
    return max(peaks)


def collector_peak(table, units):
    """Largest collector current of Q1 or Q2 over units, in A"""
    peaks = [max(column(table, f"@q.{unit}.xq{device}.qnpn13g2[ic]")) for unit in units for device in (1, 2)]
    return max(peaks)


def emitters(netlist_path, cell):
    """Emitter count of the npn13G2 devices in the cell's netlist, which must all agree"""
    try:
        with open(netlist_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{netlist_path}: cannot read the cells' netlist ({error.strerror})") from None
    inside, counts = False, set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "npn13g2" in (word.lower() for word in words):
            found = [word.split("=", 1)[1] for word in words if word.lower().startswith("nx=")]
            if len(found) != 1 or not found[0].isdigit() or int(found[0]) < 1:
                raise MeasureError(f"{netlist_path}: an npn13G2 of {cell} has no emitter count: {line.strip()}")
            counts.add(int(found[0]))
    if len(counts) != 1:
        raise MeasureError(f"{netlist_path}: {cell} holds npn13G2 devices with emitter counts {sorted(counts)}; "
                           "one count is needed")
    return counts.pop()


def schmitt(fast, slow, npn_emitters=None, refin=None):
    """Thresholds, hysteresis, delays, with refin the window at 625 MHz, and with npn_emitters the npn13G2 stress
    of a Schmitt bench"""
    vdd = supply_level(slow)
    half = vdd / 2

    # thresholds by the slow triangle and by the 1 MHz sine
    time = column(slow, "time")
    try:
        rise, fall = thresholds(time, column(slow, "v(tri)"), column(slow, "v(ytri)"), half)
    except MeasureError as error:
        raise MeasureError(f"triangle: {error}") from None
    try:
        sine_rise, sine_fall = thresholds(time, column(slow, "v(sin)"), column(slow, "v(ysin)"), half)
    except MeasureError as error:
        raise MeasureError(f"sine: {error}") from None
    figures = {"vt_rise_v": rise, "vt_fall_v": fall, "hyst_tri_mv": (rise - fall) * 1e3,
               "vt_offset_max_mv": max(rise - half, half - fall) * 1e3,
               "vt_sine_rise_v": sine_rise, "vt_sine_fall_v": sine_fall,
               "hyst_sine_mv": (sine_rise - sine_fall) * 1e3}

    # delays over every edge, at each load
    time = column(fast, "time")
    for other in (fast, refin):
        if other is not None and abs(supply_level(other) - vdd) > 1e-6 * vdd:
            raise MeasureError("the runs were made at different supplies")
    edge = column(fast, "v(edge)")
    for suffix, output in LOADS:
        try:
            up, down = following_delays(time, edge, column(fast, f"v({output})"), 0.0, half, half)
        except MeasureError as error:
            raise MeasureError(f"{output}: {error}") from None
        figures.update({f"delay{suffix}_ps": max(up, down) * 1e12, f"delay{suffix}_rise_ps": up * 1e12,
                        f"delay{suffix}_fall_ps": down * 1e12})

    # REFIN's window at 625 MHz
    if refin is not None:
        figures.update(window(refin))

    # npn13G2 stress over every run
    if npn_emitters is not None:
        runs = [(fast, FAST_UNITS, FAST_OUTPUTS), (slow, SLOW_UNITS, SLOW_OUTPUTS)]
        if refin is not None:
            runs.append((refin, WINDOW_UNITS, WINDOW_OUTPUTS))
        stress = [npn_stress(table, units, outputs) for table, units, outputs in runs]
        peak = max(collector_peak(table, units) for table, units, _ in runs)
        node = max(node_peak(table, units, outputs) for table, units, outputs in runs)
        figures.update({"vce_max_v": max(vce for vce, _ in stress), "veb_rev_max_v": max(veb for _, veb in stress),
                        "node_max_v": node,
                        "ic_max_ma": peak / npn_emitters * 1e3, "npn_emitters": npn_emitters,
                        "ic_edge_blk_ma": collector_peak(fast, ("xdb",)) / npn_emitters * 1e3,
                        "ic_edge05_ma": collector_peak(fast, ("xd05",)) / npn_emitters * 1e3,
                        "ic_edge_cmax_ma": collector_peak(fast, ("xdm",)) / npn_emitters * 1e3})
    return figures


# REFIN's window at 625 MHz: point name, peak-to-peak amplitude and centre offset from VDD/2, in V
WINDOW = (("nom", 0.4, 0.0), ("pp300", 0.3, 0.0), ("pp800", 0.8, 0.0), ("low", 0.4, -0.05), ("high", 0.4, 0.05))
WINDOW_UNITS = tuple(f"xw_{name}" for name, _, _ in WINDOW)
WINDOW_OUTPUTS = tuple(f"y_{name}" for name, _, _ in WINDOW)
WINDOW_SKIP = 4
WINDOW_PERIODS = 8


def periods_of(time, source, start):
    """Rising crossings of the source's own mid-level after start, which bound its periods"""
    low, high = extremes(time, source, start, time[-1])
    if high - low <= 0:
        raise MeasureError("the source is flat")
    edges = [t for t, _ in crossings(time, source, (low + high) / 2, sense=1) if t >= start]
    if len(edges) < 2:
        raise MeasureError(f"only {len(edges)} rising source crossings after {start:.4g} s; at least 2 are needed")
    return edges


def duty_cycles(time, output, edges, level):
    """High fraction of the output in each period between edges; None where it does not toggle exactly once"""
    found = crossings(time, output, level)
    duties = []
    for begin, end in zip(edges, edges[1:]):
        inside = [(t, s) for t, s in found if begin <= t < end]
        if sorted(s for _, s in inside) != [-1, 1]:
            return None
        up = next(t for t, s in inside if s > 0)
        down = next(t for t, s in inside if s < 0)
        high = down - up if down > up else (end - begin) - (up - down)
        duties.append(high / (end - begin))
    return duties


def window_point(time, source, output, half, start):
    """Whether the output toggles once in every source period after start, with its duty cycles and delays"""
    edges = periods_of(time, source, start)
    duties = duty_cycles(time, output, edges, half)
    if duties is None:
        return {"toggles": 0}
    rise, fall = preceding_delays(time, source, output, edges[0], edges[-1], half)
    return {"toggles": 1, "duty_min": min(duties), "duty_max": max(duties),
            "delay_rise_ps": rise * 1e12, "delay_fall_ps": fall * 1e12}


def preceding_delays(time, source, output, start, stop, level):
    """Worst delay to each output crossing between start and stop from the source crossing of the same sense
    before it, for rising and for falling output edges"""
    sources = crossings(time, source, level)
    delays = {1: [], -1: []}
    for when, sense in crossings(time, output, level):
        if not start <= when < stop:
            continue
        before = [t for t, s in sources if s == sense and t < when]
        if not before:
            raise MeasureError(f"no source crossing precedes the output edge at {when:.4g} s")
        delays[sense].append(when - before[-1])
    for sense, name in ((1, "rising"), (-1, "falling")):
        if not delays[sense]:
            raise MeasureError(f"no {name} output edge between {start:.4g} and {stop:.4g} s")
    return max(delays[1]), max(delays[-1])


def window(table, frequency=625e6):
    """Toggle verdict, duty cycles and delays at each point of REFIN's window, read from their own columns"""
    time = column(table, "time")
    half = supply_level(table) / 2
    start = WINDOW_SKIP / frequency
    if time[-1] < start + WINDOW_PERIODS / frequency:
        raise MeasureError(f"the window run ends at {time[-1]:.4g} s, before {WINDOW_PERIODS} periods after "
                           f"{start:.4g} s")
    figures, verdicts = {}, []
    for name, _, _ in WINDOW:
        try:
            point = window_point(time, column(table, f"v(ref_{name})"), column(table, f"v(y_{name})"), half, start)
        except MeasureError as error:
            raise MeasureError(f"window point {name}: {error}") from None
        verdicts.append(point["toggles"])
        figures.update({f"win_{name}_{key}": value for key, value in point.items()})
    figures["refin_toggles"] = min(verdicts)
    duties = [figures[f"win_{name}_duty_{end}"] for name, _, _ in WINDOW for end in ("min", "max")
              if f"win_{name}_duty_{end}" in figures]
    if duties:
        figures["win_duty_min"], figures["win_duty_max"] = min(duties), max(duties)
    return figures


def transfer_curve(slow, points=160):
    """Y against A over the slow triangle, as points of each half of the sweep, for the datasheet's plot"""
    time, source, output = column(slow, "time"), column(slow, "v(tri)"), column(slow, "v(ytri)")
    top = max(range(len(time)), key=lambda i: source[i])
    if top in (0, len(time) - 1):
        raise MeasureError("the triangle does not rise and fall again")
    halves = {}
    for name, start, stop in (("rise", time[0], time[top]), ("fall", time[top], time[-1])):
        step = (stop - start) / points
        halves[name] = [[round(value_at(time, source, start + i * step), 5),
                         round(value_at(time, output, start + i * step), 5)] for i in range(points + 1)]
    return halves


def schm_bicmos(fast, slow, netlist_path, refin=None):
    return schmitt(fast, slow, emitters(netlist_path, "jd_schm_bicmos"), refin)


def schm_cmos(fast, slow, netlist_path=None, refin=None):
    return schmitt(fast, slow, refin=refin)


BENCHES = {"schm_bicmos": schm_bicmos, "schm_cmos": schm_cmos}


def mos_rating(bench, folder):
    """Largest MOS terminal-pair voltage of the cells under test over the fast runs and the slow ones"""
    netlist, deck = os.path.join(folder, "cells.spice"), os.path.join(folder, "run.sp")
    worst = max((ratings.terminal_max(os.path.join(folder, f"{bench}{table}.txt"), netlist, deck, units)
                 for table, units in (("_nodes", FAST_UNITS + WINDOW_UNITS), ("_slow", SLOW_UNITS))),
                key=lambda stress: stress.volts)
    return {"mos_terminal_max_v": worst.volts}


def figures_of(bench, path):
    """Figures of a Schmitt bench from its tables, the cells' netlist and the deck in the folder of the first"""
    folder = os.path.dirname(path)
    fast = read_table(path)
    slow = read_table(os.path.join(folder, f"{bench}_slow.txt"))
    refin = read_table(os.path.join(folder, f"{bench}_window.txt"))
    figures = BENCHES[bench](fast, slow, os.path.join(folder, "cells.spice"), refin)
    figures.update(mos_rating(bench, folder))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return command(argv, BENCHES, "jetsam.schmitt", figures_of)


if __name__ == "__main__":
    sys.exit(main())
