"""Waveform figures of the project's benches"""

import math
import os
import sys


class MeasureError(ValueError):
    pass


# read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames

def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the waveform table ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: the waveform table is not text") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the waveform table is empty")
    names = lines[0][1].split()

    # Drop the copies of the scale that wrdata writes beside each vector without wr_singlescale, and beside
    # the scale vector itself with "all"; each copy must repeat the scale exactly.
    copies = [i for i, name in enumerate(names) if i and name == names[0]]
    kept = [i for i in range(len(names)) if i not in copies]
    if len(kept) < 2 or len({names[i] for i in kept}) != len(kept):
        raise MeasureError(f"{path}, line {lines[0][0]}: the header must name the scale and each vector once")
    columns = {names[i]: [] for i in kept}
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, the header names {len(names)}")
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}, line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: {field!r} is not finite")
            values.append(value)
        if any(values[i] != values[0] for i in copies):
            raise MeasureError(f"{path}, line {number}: a copy of the scale {names[0]} differs from the scale")
        for i in kept:
            columns[names[i]].append(values[i])
    time = columns[names[0]]
    if len(time) < 2:
        raise MeasureError(f"{path}: the waveform table holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: the scale {names[0]} does not increase on every line")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"the waveform table has no vector {name}; it has {', '.join(table)}")
    return table[name]


# crossings by linear interpolation

def crossings(time, values, level=0.0, sense=0):
    """Times at which values pass level, with +1 for upward and -1 for downward"""
    found = []
    last = None
    for i, value in enumerate(values):
        offset = value - level
        if offset == 0:
            continue
        if last is not None and (values[last] - level < 0) != (offset < 0):
            direction = 1 if offset > 0 else -1
            if last == i - 1:
                before = values[last] - level
                when = time[last] + before / (before - offset) * (time[i] - time[last])
            else:
                # The samples between sit on the level; the crossing is where they begin.
                when = time[last + 1]
            if not sense or direction == sense:
                found.append((when, direction))
        last = i
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / span


def extremes(time, values, start, stop):
    inside = [v for t, v in zip(time, values) if start <= t <= stop]
    inside += [value_at(time, values, start), value_at(time, values, stop)]
    return min(inside), max(inside)


def difference(first, second):
    return [a - b for a, b in zip(first, second)]


# clock edges and output half-periods

def rising_edges(time, clock, start, level=0.0):
    edges = [t for t, _ in crossings(time, clock, level, sense=1) if t >= start]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising clock edges after {start:.4g} s; at least 3 are needed")
    return edges


def differential_swing(time, true, complement, edges):
    """Least half peak-to-peak of true - complement over two adjacent output half-periods"""
    diff = difference(true, complement)
    swings = []
    for first, last in zip(edges, edges[2:]):
        low, high = extremes(time, diff, first, last)
        swings.append((high - low) / 2)
    if not swings:
        raise MeasureError("fewer than two whole output half-periods to measure a swing in")
    return min(swings)


def edge_delays(time, reference, output, edges, reference_level=0.0, output_level=0.0):
    """Delay from each reference crossing near an edge to the next output crossing, by output sense"""
    delays = {1: [], -1: []}
    references = [t for t, _ in crossings(time, reference, reference_level, sense=1)]
    outputs = crossings(time, output, output_level)
    for edge, next_edge in zip(edges, edges[1:]):
        window = [t for t in references if abs(t - edge) < (next_edge - edge) / 2]
        if not window:
            raise MeasureError(f"the reference does not cross {reference_level:.4g} near the edge at {edge:.4g} s")
        start = window[0]
        after = [(t, s) for t, s in outputs if start < t < next_edge]
        if not after:
            raise MeasureError(f"the output does not switch between the edges at {edge:.4g} and {next_edge:.4g} s")
        when, sense = after[0]
        delays[sense].append(when - start)
    for sense, name in ((1, "rising"), (-1, "falling")):
        if not delays[sense]:
            raise MeasureError(f"no {name} output edge follows a clock edge")
    return max(delays[1]), max(delays[-1])


def settled_mid(time, values, samples):
    """Midpoint between the mean high and mean low of values read at the sample times"""
    levels = [value_at(time, values, when) for when in samples]
    mean = sum(levels) / len(levels)
    high = [v for v in levels if v > mean]
    low = [v for v in levels if v <= mean]
    if not high or not low:
        raise MeasureError("the waveform holds one level at every sample; it has no midpoint")
    return (sum(high) / len(high) + sum(low) / len(low)) / 2


# divide-by-two verdict

# the specification's div2 swing bar, single-ended
DIV2_SWING = 0.2


def toggles_once_per_period(found, edges):
    """Whether exactly one crossing lies in each period between edges, and the senses alternate"""
    senses = []
    for begin, end in zip(edges, edges[1:]):
        inside = [sense for when, sense in found if begin <= when < end]
        if len(inside) != 1:
            return False
        senses.append(inside[0])
    return all(first != second for first, second in zip(senses, senses[1:]))


def division(time, launch, true, complement, start, periods=8):
    """1 or 0 for a divide-by-two, its swing and the launching edges it was judged between"""
    edges = [t for t, _ in crossings(time, launch, sense=1) if t >= start]
    if len(edges) < periods + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole clock periods after {start:.4g} s; "
                           f"at least {periods} are needed")
    swing = differential_swing(time, true, complement, edges)
    toggles = toggles_once_per_period(crossings(time, difference(true, complement)), edges)
    return int(toggles and swing >= DIV2_SWING), swing, edges


# figures of each bench

def latch_x1(table, start=3.5e-9):
    time = column(table, "time")
    ck, ckn = column(table, "v(ck)"), column(table, "v(ckn)")
    q, qn = column(table, "v(q)"), column(table, "v(qn)")
    clock = difference(ck, ckn)
    edges = rising_edges(time, clock, start)
    output = difference(q, qn)

    # swing and delay from the differential waveforms
    swing = differential_swing(time, q, qn, edges)
    rise, fall = edge_delays(time, clock, output, edges)

    # delay from one side of the clock and one side of the output, each crossing its own midpoint
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    ck_mid = settled_mid(time, ck, [edge + period / 4 for edge in edges[:-1]] + [edge - period / 4 for edge in edges[1:]])
    q_mid = settled_mid(time, q, [edge - period / 10 for edge in edges[1:]])
    side_rise, side_fall = edge_delays(time, ck, q, edges, ck_mid, q_mid)

    return {
        "swing_mv": swing * 1e3,
        "clk_q_ps": max(rise, fall) * 1e12,
        "clk_q_rise_ps": rise * 1e12,
        "clk_q_fall_ps": fall * 1e12,
        "clk_q_side_ps": max(side_rise, side_fall) * 1e12,
        "clk_q_side_rise_ps": side_rise * 1e12,
        "clk_q_side_fall_ps": side_fall * 1e12,
    }


def divider_waves(table, suffix):
    """V(CKN) - V(CK), which rises as the slave opens, with V(Q) and V(QN) of one divider"""
    ck, ckn = column(table, f"v(ck{suffix})"), column(table, f"v(ckn{suffix})")
    return difference(ckn, ck), column(table, f"v(q{suffix})"), column(table, f"v(qn{suffix})")


def latch_x1_div2(table, start=3.5e-9):
    time = column(table, "time")
    launch, q, qn = divider_waves(table, "")
    launch_top, q_top, qn_top = divider_waves(table, "top")

    # verdict, swing and delay at 1 GHz
    try:
        divides, swing, edges = division(time, launch, q, qn, start)
        rise, fall = edge_delays(time, launch, difference(q, qn), edges)
    except MeasureError as error:
        raise MeasureError(f"1 GHz divider: {error}") from None

    # verdict and clock rate at the top rate
    try:
        divides_top, swing_top, edges_top = division(time, launch_top, q_top, qn_top, start)
    except MeasureError as error:
        raise MeasureError(f"top-rate divider: {error}") from None
    top_ghz = (len(edges_top) - 1) / (edges_top[-1] - edges_top[0]) * 1e-9

    return {
        "divides_1g": divides,
        "divides_top": divides_top,
        "top_ghz": top_ghz,
        "swing_mv": swing * 1e3,
        "clk_q_ps": max(rise, fall) * 1e12,
        "clk_q_rise_ps": rise * 1e12,
        "clk_q_fall_ps": fall * 1e12,
        "swing_top_mv": swing_top * 1e3,
    }


# full-swing and buffer figures

def following_delays(time, reference, output, start, reference_level=0.0, output_level=0.0, inverting=False):
    """Worst delay from each reference crossing after start to the next output crossing of the sense that
    follows it, for rising and for falling reference edges"""
    edges = [(t, s) for t, s in crossings(time, reference, reference_level) if t >= start]
    outputs = crossings(time, output, output_level)
    delays = {1: [], -1: []}
    for (edge, sense), (following, _) in zip(edges, edges[1:] + [(time[-1], 0)]):
        wanted = -sense if inverting else sense
        after = [t for t, s in outputs if edge < t <= following and s == wanted]
        if not after:
            raise MeasureError(f"the output does not follow the reference edge at {edge:.4g} s")
        delays[sense].append(after[0] - edge)
    for sense, name in ((1, "rising"), (-1, "falling")):
        if not delays[sense]:
            raise MeasureError(f"no {name} reference edge after {start:.4g} s")
    return max(delays[1]), max(delays[-1])


def pair_skew(time, source, true, complement, start, level):
    """Largest |t(true) - t(complement)| between the level crossings that follow each source crossing,
    for rising and for falling source edges"""
    edges = [(t, s) for t, s in crossings(time, source, level) if t >= start]
    trues = crossings(time, true, level)
    complements = crossings(time, complement, level)
    skews = {1: [], -1: []}
    for (edge, sense), (following, _) in zip(edges, edges[1:] + [(time[-1], 0)]):
        first = [t for t, s in trues if edge < t <= following and s == sense]
        second = [t for t, s in complements if edge < t <= following and s == -sense]
        if not first or not second:
            raise MeasureError(f"the outputs do not both switch after the source edge at {edge:.4g} s")
        skews[sense].append(abs(first[0] - second[0]))
    for sense, name in ((1, "rising"), (-1, "falling")):
        if not skews[sense]:
            raise MeasureError(f"no {name} source edge after {start:.4g} s")
    return max(skews[1]), max(skews[-1])


def held_levels(time, reference, output, start, level, reference_level=0.0):
    """Highest low level and lowest high level of the output, each read at a reference crossing after start,
    where the output still holds the level that the previous reference edge set"""
    edges = [t for t, _ in crossings(time, reference, reference_level) if t >= start]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} reference crossings after {start:.4g} s; at least 3 are needed")
    held = [value_at(time, output, edge) for edge in edges]
    lows = [value for value in held if value < level]
    highs = [value for value in held if value >= level]
    if not lows or not highs:
        raise MeasureError("the output holds one level at every reference edge")
    return max(lows), min(highs)


def supply_level(table):
    vdd = column(table, "v(vdd)")
    if min(vdd) <= 0 or max(vdd) - min(vdd) > 1e-6 * max(vdd):
        raise MeasureError("v(vdd) is not a steady positive supply")
    return vdd[0]


def buf_x1(table, start=3.5e-9):
    time = column(table, "time")
    reference = difference(column(table, "v(a)"), column(table, "v(an)"))
    y, yn = column(table, "v(y)"), column(table, "v(yn)")
    edges = rising_edges(time, reference, start)
    swing = differential_swing(time, y, yn, edges)
    rise, fall = following_delays(time, reference, difference(y, yn), start)
    figures = {"swing_mv": swing * 1e3, "delay_ps": max(rise, fall) * 1e12,
               "delay_rise_ps": rise * 1e12, "delay_fall_ps": fall * 1e12}

    # the kit buffer driving the same load from a full-swing copy of the input, where the bench has one
    if "v(kit_y)" in table:
        half = supply_level(table) / 2
        kit = following_delays(time, column(table, "v(kit_a)"), column(table, "v(kit_y)"), start, half, half)
        figures["kit_delay_ps"] = max(kit) * 1e12
    return figures


def s2d(table, start=3.5e-9):
    time = column(table, "time")
    half = supply_level(table) / 2
    a, y, yn = column(table, "v(a)"), column(table, "v(y)"), column(table, "v(yn)")
    skew_rise, skew_fall = pair_skew(time, a, y, yn, start, half)
    rise, fall = following_delays(time, a, y, start, half, half)
    rise_n, fall_n = following_delays(time, a, yn, start, half, half, inverting=True)
    figures = {"skew_ps": max(skew_rise, skew_fall) * 1e12, "skew_rise_ps": skew_rise * 1e12,
               "skew_fall_ps": skew_fall * 1e12, "delay_ps": max(rise, fall, rise_n, fall_n) * 1e12,
               "delay_y_rise_ps": rise * 1e12, "delay_y_fall_ps": fall * 1e12,
               "delay_yn_fall_ps": rise_n * 1e12, "delay_yn_rise_ps": fall_n * 1e12}

    # the kit pair driving the same load, where the bench has one
    if "v(kit_y)" in table:
        kit_rise, kit_fall = pair_skew(time, a, column(table, "v(kit_y)"), column(table, "v(kit_yn)"), start, half)
        kit_delay = following_delays(time, a, column(table, "v(kit_y)"), start, half, half)
        figures.update({"kit_skew_ps": max(kit_rise, kit_fall) * 1e12, "kit_delay_ps": max(kit_delay) * 1e12})
    return figures


def cml2cmos(table, start=3.5e-9):
    time = column(table, "time")
    vdd = supply_level(table)
    reference = difference(column(table, "v(a)"), column(table, "v(an)"))
    y = column(table, "v(y)")
    low, high = held_levels(time, reference, y, start, vdd / 2)
    rise, fall = following_delays(time, reference, y, start, 0.0, vdd / 2)
    figures = {"vol_pct": low / vdd * 100, "voh_pct": high / vdd * 100, "delay_ps": max(rise, fall) * 1e12,
               "delay_rise_ps": rise * 1e12, "delay_fall_ps": fall * 1e12}

    # the kit buffer driving the same load from a full-swing copy of the input, where the bench has one
    if "v(kit_y)" in table:
        kit = following_delays(time, column(table, "v(kit_a)"), column(table, "v(kit_y)"), start, vdd / 2, vdd / 2)
        figures["kit_delay_ps"] = max(kit) * 1e12
    return figures


def chain(table, start=3.5e-9):
    time = column(table, "time")
    ck, ckn = column(table, "v(ck)"), column(table, "v(ckn)")
    divides, swing, edges = division(time, difference(ckn, ck), column(table, "v(q)"), column(table, "v(qn)"), start)
    clock_swing = differential_swing(time, ck, ckn, [t for t, _ in crossings(time, difference(ck, ckn), sense=1)
                                                     if t >= start])

    # edges counted over the whole window, for the cross-check of the verdict
    clock_edges = len([t for t, _ in crossings(time, difference(ckn, ck), sense=1) if start <= t < time[-1]])
    output_edges = len([t for t, _ in crossings(time, difference(column(table, "v(q)"), column(table, "v(qn)")))
                        if start <= t < time[-1]])
    return {"divides": divides, "swing_mv": swing * 1e3, "clock_swing_mv": clock_swing * 1e3,
            "clock_edges": clock_edges, "output_edges": output_edges}


BENCHES = {"latch_x1": latch_x1, "latch_x1_div2": latch_x1_div2, "buf_x1": buf_x1, "s2d": s2d,
           "cml2cmos": cml2cmos, "chain": chain}

# benches that rate the MOS terminal voltages of their cells under test: the tables of every transient, instances
RATED = {"s2d": (("s2d_mos.txt", "s2d_mos_ramp.txt"), ("xdut",)),
         "buf_x1": (("buf_x1_mos.txt", "buf_x1_mos_ramp.txt"), ("xdut",)),
         "cml2cmos": (("cml2cmos_mos.txt",), ("xdut",))}


def command(argv, benches, program, figures_of):
    """Run figures_of(bench, table path) for a bench named in argv and print its figures; returns the exit code"""
    if not argv or argv[0] not in benches or len(argv) > 2:
        print(f"usage: python -m {program} {{{','.join(benches)}}} [TABLE]", file=sys.stderr)
        return 2
    bench = argv[0]
    if len(argv) == 2:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{bench}.txt")
    else:
        print(f"{program}: name the table, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        figures = figures_of(bench, path)
    except MeasureError as error:
        text = str(error) if str(error).startswith(path) else f"{path}: {error}"
        print(f"{program}: {bench}: {text}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def figures_of(bench, path):
    """Figures of a bench from its table, with the MOS rating from the tables, cells.spice and run.sp beside it"""
    figures = BENCHES[bench](read_table(path))
    if bench in RATED:
        # Import here, because jetsam.ratings builds on this module.
        from jetsam import ratings

        folder = os.path.dirname(path)
        tables, instances = RATED[bench]
        try:
            found = [ratings.terminal_max(os.path.join(folder, table), os.path.join(folder, "cells.spice"),
                                          os.path.join(folder, "run.sp"), instances) for table in tables]
        except MeasureError as error:
            raise MeasureError(f"MOS rating: {error}") from None
        worst = max(found, key=lambda stress: stress.volts)
        figures["mos_terminal_max_v"] = worst.volts
        for table, stress in zip(tables, found):
            print(f"mos_terminal_max_v of {table}: {stress}")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return command(argv, BENCHES, "jetsam.measure", figures_of)


if __name__ == "__main__":
    # Run the imported module, so that main catches the MeasureError that jetsam.ratings raises.
    from jetsam import measure

    sys.exit(measure.main())
