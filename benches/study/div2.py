"""Divide-by-two waveform figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jetsam.measure import (MeasureError, column, crossings, difference, edge_delays,  # noqa: E402
                            toggles_once_per_period, value_at)

TEDGE = 50e-12
SETTLE = TEDGE / 2 + 10e-12
START = 3.5e-9
CYCLES_MIN = 3

# the latches, each with its clock pins
LATCHES = {
    "master": {"ck": "v(ck)", "ckn": "v(ckn)", "q": "v(mq)", "qn": "v(mqn)",
               "ck_pin": "i(vmck)", "ckn_pin": "i(vmckn)", "vss": "i(vmvss)"},
    "slave": {"ck": "v(ckn)", "ckn": "v(ck)", "q": "v(q)", "qn": "v(qn)",
              "ck_pin": "i(vsck)", "ckn_pin": "i(vsckn)", "vss": "i(vsvss)"},
}


def node(latch, name):
    return f"v(x{latch}.{name})"


def vdss(latch, device):
    return f"@n.x{latch}.{device}.nsg13_lv_nmos[vdss]"


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop"""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s does not lie inside the waveform")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def window(time, clock, start=START):
    """Rising clock crossings after start that bound whole cycles"""
    edges = [t for t, _ in crossings(time, clock, sense=1) if t >= start]
    if len(edges) < CYCLES_MIN + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole clock cycles after {start:.4g} s; "
                           f"at least {CYCLES_MIN} are needed")
    return edges[0], edges[-1]


def phase_ends(time, clock, first, last):
    """Sample times at the end of every half-period, each with the sense of the crossing that ends it"""
    ends = [(t - SETTLE, sense) for t, sense in crossings(time, clock) if first < t <= last]
    if not ends:
        raise MeasureError(f"the clock does not cross between {first:.4g} and {last:.4g} s")
    return ends


def settled_swing(time, output, samples):
    """Half of settled high less settled low of a differential output, or None when it never changes sign"""
    levels = [value_at(time, output, when) for when in samples]
    high = [v for v in levels if v > 0]
    low = [v for v in levels if v < 0]
    if not high or not low:
        return None
    return (min(high) - max(low)) / 2


def divides(time, clock, output, first, last):
    """True when the output crosses exactly once in every clock cycle, alternating in sense"""
    edges = [t for t, _ in crossings(time, clock, sense=1) if first <= t <= last]
    return len(edges) > 1 and toggles_once_per_period(crossings(time, output), edges)


def pin_capacitance(time, clock, current, first, last, swing):
    """Mean charge per clock edge into one pin over the clock swing"""
    edges = [t for t, _ in crossings(time, clock) if first <= t <= last]
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges to take a pin charge between")
    charges = [abs(integral(time, current, a - SETTLE, b - SETTLE)) for a, b in zip(edges, edges[1:])]
    return sum(charges) / len(charges) / swing


def latch_figures(table, latch, first, last, swing):
    names = LATCHES[latch]
    time = column(table, "time")
    clock = difference(column(table, names["ck"]), column(table, names["ckn"]))
    output = difference(column(table, names["q"]), column(table, names["qn"]))
    tail = column(table, node(latch, "t"))
    s1, s2 = column(table, node(latch, "s1")), column(table, node(latch, "s2"))
    tail_vdss = column(table, vdss(latch, "xmt"))
    ck_vdss, ckn_vdss = column(table, vdss(latch, "xmck")), column(table, vdss(latch, "xmckn"))
    span = last - first

    # tail node and current over whole cycles
    figures = {
        "tail_mean_v": integral(time, tail, first, last) / span,
        "tail_min_v": min([v for t, v in zip(time, tail) if first <= t <= last]
                          + [value_at(time, tail, first), value_at(time, tail, last)]),
        "itail_ua": integral(time, column(table, names["vss"]), first, last) / span * 1e6,
    }

    # stack at the end of each half-period, MCK conducting while CK is high
    ends = phase_ends(time, clock, first, last)
    settled, tail_margin, clock_vds, clock_margin, source = [], [], [], [], []
    for when, sense in ends:
        transparent = sense < 0
        drain, drain_vdss = (s1, ck_vdss) if transparent else (s2, ckn_vdss)
        t = value_at(time, tail, when)
        vds = value_at(time, drain, when) - t
        settled.append(t)
        tail_margin.append(t - value_at(time, tail_vdss, when))
        clock_vds.append(vds)
        clock_margin.append(vds - value_at(time, drain_vdss, when))
        if transparent:
            source.append(value_at(time, s1, when))
    if not source:
        raise MeasureError(f"no transparent phase of the {latch} ends between {first:.4g} and {last:.4g} s")
    figures.update({
        "tail_settled_v": min(settled),
        "tail_margin_v": min(tail_margin),
        "clock_vds_v": min(clock_vds),
        "clock_margin_v": min(clock_margin),
        "source_v": min(source),
    })

    # output swing, division and clock pin charge
    found = settled_swing(time, output, [when for when, _ in ends])
    figures["swing_mv"] = None if found is None else found * 1e3
    figures["divides"] = divides(time, clock, output, first, last)
    figures["cpin_ff"] = max(pin_capacitance(time, clock, column(table, names[pin]), first, last, swing)
                             for pin in ("ck_pin", "ckn_pin")) * 1e15
    return figures


def figures(table, swing=0.3):
    """Figures of both latches, and the slave's clock-to-output delay on its slower edge"""
    time = column(table, "time")
    master_clock = difference(column(table, "v(ck)"), column(table, "v(ckn)"))
    first, last = window(time, master_clock)
    found = {latch: latch_figures(table, latch, first, last, swing) for latch in LATCHES}

    # delay from the slave's clock crossing, only where the slave divides
    slave = found["slave"]
    slave["delay_ps"] = None
    if slave["divides"]:
        clock = difference(column(table, "v(ckn)"), column(table, "v(ck)"))
        output = difference(column(table, "v(q)"), column(table, "v(qn)"))
        edges = [t for t, _ in crossings(time, clock, sense=1) if first <= t <= last]
        rise, fall = edge_delays(time, clock, output, edges)
        slave["delay_ps"] = max(rise, fall) * 1e12
    return found
