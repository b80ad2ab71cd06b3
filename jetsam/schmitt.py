"""Waveform figures of the Schmitt-trigger benches"""

import os
import sys

from jetsam.measure import (MeasureError, column, command, crossings, following_delays, read_table, supply_level,
                            value_at)

LOADS = (("", "y05"), ("_1p", "y1"), ("_5p", "y5"))
FAST_UNITS = ("xd05", "xd1", "xd5", "xpw", "xpw1", "xpw5")
FAST_OUTPUTS = ("y05", "y1", "y5", "ypw", "ypw1", "ypw5")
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


def schmitt(fast, slow, npn_emitters=None):
    """Thresholds, hysteresis, delays and, with npn_emitters, the npn13G2 stress of a Schmitt bench"""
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
    if abs(supply_level(fast) - vdd) > 1e-6 * vdd:
        raise MeasureError("the two runs were made at different supplies")
    edge = column(fast, "v(edge)")
    for suffix, output in LOADS:
        try:
            up, down = following_delays(time, edge, column(fast, f"v({output})"), 0.0, half, half)
        except MeasureError as error:
            raise MeasureError(f"{output}: {error}") from None
        figures.update({f"delay{suffix}_ps": max(up, down) * 1e12, f"delay{suffix}_rise_ps": up * 1e12,
                        f"delay{suffix}_fall_ps": down * 1e12})

    # npn13G2 stress over both runs
    if npn_emitters is not None:
        vce_fast, veb_fast = npn_stress(fast, FAST_UNITS, FAST_OUTPUTS)
        vce_slow, veb_slow = npn_stress(slow, SLOW_UNITS, SLOW_OUTPUTS)
        peak = max(collector_peak(fast, FAST_UNITS), collector_peak(slow, SLOW_UNITS))
        node = max(node_peak(fast, FAST_UNITS, FAST_OUTPUTS), node_peak(slow, SLOW_UNITS, SLOW_OUTPUTS))
        figures.update({"vce_max_v": max(vce_fast, vce_slow), "veb_rev_max_v": max(veb_fast, veb_slow),
                        "node_max_v": node,
                        "ic_max_ma": peak / npn_emitters * 1e3, "npn_emitters": npn_emitters,
                        "ic_edge05_ma": collector_peak(fast, ("xd05",)) / npn_emitters * 1e3,
                        "ic_edge1_ma": collector_peak(fast, ("xd1",)) / npn_emitters * 1e3,
                        "ic_edge5_ma": collector_peak(fast, ("xd5",)) / npn_emitters * 1e3})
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


def schm_bicmos(fast, slow, netlist_path):
    return schmitt(fast, slow, emitters(netlist_path, "jd_schm_bicmos"))


def schm_cmos(fast, slow, netlist_path=None):
    return schmitt(fast, slow)


BENCHES = {"schm_bicmos": schm_bicmos, "schm_cmos": schm_cmos}


def figures_of(bench, path):
    """Figures of a Schmitt bench from its two tables and the cells' netlist in the folder of the first"""
    folder = os.path.dirname(path)
    fast = read_table(path)
    slow = read_table(os.path.join(folder, f"{bench}_slow.txt"))
    return BENCHES[bench](fast, slow, os.path.join(folder, "cells.spice"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return command(argv, BENCHES, "jetsam.schmitt", figures_of)


if __name__ == "__main__":
    sys.exit(main())
