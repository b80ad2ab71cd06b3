"""Cross-checks of bench figures against hand values and second methods"""

import math
import re
import sys
from pathlib import Path

IREF_UA = 20.0
MIRROR_RATIO = 10

# The peak reading holds the data input's feedthrough while the latch holds, about 10% at 1 GHz.
SWING_OVER_IR = (0.90, 1.20)
SETTLED_OVER_IR = (0.90, 1.02)

# The tail's drain sits below the diode's, so the copy falls short of 10 x IREF, never above it.
TAIL_OVER_MIRROR = (0.85, 1.02)

# The common kick moves one side's crossing early on one edge and late on the other, so the mean of
# both edges agrees closely and the slower edge loosely.
DELAY_MEAN_AGREEMENT = 0.10
DELAY_SLOWER_AGREEMENT = 0.25

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
LOGS = ("run.log", "post.log")


class CrossCheckError(ValueError):
    pass


# figures printed by one bench run

def read_figures(folder):
    """Each name = number line of the run's deck and post logs, with every value printed under it"""
    folder = Path(folder)
    figures = {}
    for log in LOGS:
        path = folder / log
        if log == "run.log" and not path.is_file():
            raise CrossCheckError(f"{path}: no such run log")
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = FIGURE.match(line)
            if not match:
                continue
            name, text = match.groups()
            if not NUMBER.match(text):
                raise CrossCheckError(f"{path}, line {number}: {name} = {text!r} is not a number")
            value = float(text)
            if not math.isfinite(value):
                raise CrossCheckError(f"{path}, line {number}: {name} = {text!r} is not finite")
            figures.setdefault(name, []).append(value)
    return figures


def figure(figures, name):
    values = figures.get(name)
    if not values:
        raise CrossCheckError(f"the run printed no figure {name}")
    if len(set(values)) != 1:
        raise CrossCheckError(f"the run printed {name} {len(values)} times with different values")
    return values[0]


# one comparison

def within(what, value, reference, bounds):
    low, high = bounds
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise CrossCheckError(f"{what}: cannot compare {value!r} with {reference!r}")
    ratio = value / reference
    verdict = "PASS" if low <= ratio <= high else "FAIL"
    return verdict, f"{what}: {value:.4g} against {reference:.4g}, ratio {ratio:.3f} (from {low} to {high})"


def agree(what, first, second, tolerance):
    if not all(math.isfinite(v) and v > 0 for v in (first, second)):
        raise CrossCheckError(f"{what}: cannot compare {first!r} with {second!r}")
    apart = abs(first - second) / first
    verdict = "PASS" if apart <= tolerance else "FAIL"
    return verdict, f"{what}: {first:.4g} and {second:.4g}, {apart:.2%} apart (at most {tolerance:.1%})"


# checks of each bench

def swings_against_ir(figures, what, peak, settled):
    current = figure(figures, "itail_ua") * 1e-6 * figure(figures, "rload_ohm") * 1e3
    return [within(f"{what} against itail x rload", figure(figures, "swing_mv"), current, peak),
            within(f"settled {what} against itail x rload", figure(figures, "swing_settled_mv"), current, settled)]


def tail_copy(figures, what, bounds):
    return [within(f"{what} against 10 x IREF", figure(figures, "itail_ua"), MIRROR_RATIO * IREF_UA, bounds)]


def swing_against_ir(figures):
    return swings_against_ir(figures, "swing", SWING_OVER_IR, SETTLED_OVER_IR)


def tail_against_mirror(figures):
    return tail_copy(figures, "tail current", TAIL_OVER_MIRROR)


def delay_two_ways(figures):
    differential = [figure(figures, "clk_q_rise_ps"), figure(figures, "clk_q_fall_ps")]
    side = [figure(figures, "clk_q_side_rise_ps"), figure(figures, "clk_q_side_fall_ps")]
    if figure(figures, "clk_q_ps") != max(differential) or figure(figures, "clk_q_side_ps") != max(side):
        raise CrossCheckError("the reported clock-to-output delay is not the slower of its two edges")
    return [agree("clock-to-output delay, mean of both edges, differential against one side",
                  sum(differential) / 2, sum(side) / 2, DELAY_MEAN_AGREEMENT),
            agree("clock-to-output delay, slower edge, differential against one side",
                  max(differential), max(side), DELAY_SLOWER_AGREEMENT)]


# A buffer's tail drain sits above the diode's, under a pair whose gates reach VDD, so its copy runs above 10 x IREF.
TAIL_OVER_MIRROR_HIGH_DRAIN = (0.90, 1.10)

# Each buffer output drives the clock pairs of two latches, near 100 fF, and settles with a time constant near
# 150 ps, so at 1 GHz it reaches only about 90% of itail x rload by the end of a half-period.
BUFFER_SWING_OVER_IR = (0.80, 1.10)
BUFFER_SETTLED_OVER_IR = (0.80, 1.02)
# The common mode holds half of each load's drop whatever the split, so it follows itail x (rcm + rload / 2) closely.
COMMON_MODE_DROP_OVER_IR = (0.95, 1.05)
# a periodic steady state gives every cycle the same figure, within the solver's time step
ONE_CYCLE_PS = 1.0
# the transient low and high levels against the DC sweep's, in % of VDD
LEVEL_AGREEMENT_PCT = 2.0


def buffer_swing_against_ir(figures):
    return swings_against_ir(figures, "buffer swing", BUFFER_SWING_OVER_IR, BUFFER_SETTLED_OVER_IR)


def buffer_tail_against_mirror(figures):
    return tail_copy(figures, "buffer tail current", TAIL_OVER_MIRROR_HIGH_DRAIN)


def common_mode_against_drop(figures):
    drop = figure(figures, "vdd_v") - figure(figures, "cm_v")
    resistance = figure(figures, "rcm_ohm") + figure(figures, "rload_ohm") / 2
    return [within("buffer output common mode below VDD against itail x (rcm + rload / 2)", drop,
                   figure(figures, "itail_ua") * 1e-6 * resistance, COMMON_MODE_DROP_OVER_IR)]


def close(what, value, reference, tolerance, unit):
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise CrossCheckError(f"{what}: cannot compare {value!r} with {reference!r}")
    apart = abs(value - reference)
    verdict = "PASS" if apart <= tolerance else "FAIL"
    return verdict, f"{what}: {value:.4g} and {reference:.4g} {unit}, {apart:.3g} apart (at most {tolerance:g})"


def cycles_against_one(figures, what, worst, edges, word):
    """Each edge's figure over every cycle against the same figure of one cycle by ngspice's own measure"""
    if figure(figures, worst) != max(figure(figures, edge) for edge, _, _ in edges):
        raise CrossCheckError(f"the reported {what} is not the {word} of its two edges")
    return [close(f"{what} {words}, every cycle against one cycle by ngspice", figure(figures, edge),
                  figure(figures, one), ONE_CYCLE_PS, "ps") for edge, one, words in edges]


def skew_two_ways(figures):
    return cycles_against_one(figures, "skew", "skew_ps",
                              [("skew_rise_ps", "skew_one_rise_ps", "on rising input edges"),
                               ("skew_fall_ps", "skew_one_fall_ps", "on falling input edges")], "larger")


def levels_against_dc(figures):
    return [close("converter low level, 1 GHz transient against the DC sweep", figure(figures, "vol_pct"),
                  figure(figures, "vol_dc_pct"), LEVEL_AGREEMENT_PCT, "% of VDD"),
            close("converter high level, 1 GHz transient against the DC sweep", figure(figures, "voh_pct"),
                  figure(figures, "voh_dc_pct"), LEVEL_AGREEMENT_PCT, "% of VDD")]


def converter_delay_two_ways(figures):
    return cycles_against_one(figures, "converter delay", "delay_ps",
                              [("delay_rise_ps", "delay_one_rise_ps", "with Y rising"),
                               ("delay_fall_ps", "delay_one_fall_ps", "with Y falling")], "slower")


def division_by_count(figures):
    divides = figure(figures, "divides")
    clock, output = figure(figures, "clock_edges"), figure(figures, "output_edges")
    if divides not in (0, 1) or clock < 8:
        raise CrossCheckError(f"cannot judge a division from divides = {divides} over {clock:g} clock edges")
    counted = abs(output - clock) <= 1
    verdict = "PASS" if bool(divides) == counted else "FAIL"
    return [(verdict, f"divide-by-two verdict {divides:g} against {output:g} output edges over {clock:g} clock periods")]


CHECKS = {
    "bias": [tail_against_mirror],
    "latch_x1": [swing_against_ir, tail_against_mirror, delay_two_ways],
    "latch_x1_div2": [tail_against_mirror],
    "buf_x1": [buffer_swing_against_ir, common_mode_against_drop, buffer_tail_against_mirror],
    "s2d": [skew_two_ways],
    "cml2cmos": [levels_against_dc, converter_delay_two_ways],
    "chain": [division_by_count, tail_against_mirror],
}


def run(bench, folder):
    if bench not in CHECKS:
        raise CrossCheckError(f"no cross-checks for bench {bench!r}; known: {', '.join(CHECKS)}")
    figures = read_figures(folder)
    results = []
    for check in CHECKS[bench]:
        results.extend(check(figures))
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[0] not in CHECKS:
        print(f"usage: python -m jetsam.crosscheck {{{','.join(CHECKS)}}} RUN_FOLDER...", file=sys.stderr)
        return 2
    bench, folders = argv[0], argv[1:]
    status = 0
    for folder in folders:
        print(f"jetsam.crosscheck: {bench} in {folder}")
        try:
            results = run(bench, folder)
        except CrossCheckError as error:
            print(f"FAIL {error}")
            status = 1
            continue
        for verdict, text in results:
            print(f"{verdict} {text}")
            if verdict != "PASS":
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
