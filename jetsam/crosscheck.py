"""Cross-checks of bench figures against hand values and second methods"""

import math
import re
import sys
from pathlib import Path

from jetsam.schmitt import MAX_CAPACITANCE_F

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


# Schmitt triggers

# the bench's sine (1 MHz, 0 to VDD), triangle (0 to VDD in 5 us) and REFIN frequency
SINE_HZ = 1e6
TRIANGLE_RAMP_S = 5e-6
REFIN_HZ = 156.25e6
# interpolation of the crossings, in mV
THRESHOLD_RESOLUTION_MV = 1.0
# Near a threshold the input overdrives the core only slowly, so the cell takes up to a few ns from the DC
# threshold to Y at VDD/2 on each edge, on either input (about 1.5 ns at tt and 2.4 ns at ss).
DECISION_MAX_S = 5e-9
# Each cycle charges the extra load to VDD once where the output settles within a half-period, as it does into
# 0.5 pF and the max_capacitance, so the supply current grows by C x VDD x f between those loads.
LOAD_CHARGE_OVER_CVF = (0.90, 1.10)
# The edges add their kick to the stress of the DC states, never take from it; a swapped sense would read a
# forward VBE of 0.8 V or more.
STRESS_OVER_DC_V = (-0.001, 0.30)
COLLECTOR_AGREEMENT = 0.01


def between(what, value, low, high, unit):
    if not all(math.isfinite(v) for v in (value, low, high)):
        raise CrossCheckError(f"{what}: cannot judge {value!r} against {low!r} to {high!r}")
    verdict = "PASS" if low <= value <= high else "FAIL"
    return verdict, f"{what}: {value:.4g} {unit} (from {low:.4g} to {high:.4g})"


def note(what, value, reference, unit):
    return "NOTE", f"{what}: {value:.4g} against {reference:.4g} {unit}, not judged"


def schmitt_delay_two_ways(figures):
    return cycles_against_one(figures, "Schmitt delay into 0.5 pF", "delay_ps",
                              [("delay_rise_ps", "delay_one_rise_ps", "with Y rising"),
                               ("delay_fall_ps", "delay_one_fall_ps", "with Y falling")], "slower")


def hysteresis_two_methods(figures):
    """Each method reads its thresholds late by its input's travel while the cell decides and drives Y to VDD/2,
    so the sine's hysteresis exceeds the triangle's by at most the sine's peak slope over both edges' decision
    times, and falls short of it by at most the triangle's slope over the same"""
    vdd = figure(figures, "vdd_v")
    delays = 2 * DECISION_MAX_S
    sine_slope = 2 * math.pi * SINE_HZ * vdd / 2
    triangle_slope = vdd / TRIANGLE_RAMP_S
    tri, sine = figure(figures, "hyst_tri_mv"), figure(figures, "hyst_sine_mv")
    if tri <= 0 or sine <= 0:
        raise CrossCheckError(f"no hysteresis to compare: {tri:g} mV by the triangle, {sine:g} mV by the sine")
    low = -triangle_slope * delays * 1e3 - THRESHOLD_RESOLUTION_MV
    high = sine_slope * delays * 1e3 + THRESHOLD_RESOLUTION_MV
    return [between("hysteresis, 1 MHz sine into 0.5 pF less slow triangle", sine - tri, low, high, "mV"),
            close("hysteresis, triangle over the waveform against ngspice's measure", tri,
                  figure(figures, "hyst_tri_one_mv"), THRESHOLD_RESOLUTION_MV, "mV")]


def thresholds_against_hand(figures):
    """Equations 6.1 and 6.2 of the thesis with the kit's threshold voltages, printed and not judged"""
    return [note("rising threshold against equation 6.1", figure(figures, "vt_rise_v"),
                 figure(figures, "vt_plus_hand_v"), "V"),
            note("falling threshold against equation 6.2", figure(figures, "vt_fall_v"),
                 figure(figures, "vt_minus_hand_v"), "V")]


def supply_against_load_charge(figures):
    extra = MAX_CAPACITANCE_F - 0.5e-12
    charge = extra * figure(figures, "vdd_v") * REFIN_HZ * 1e6
    return [within(f"supply current into {MAX_CAPACITANCE_F * 1e12:g} pF less that into 0.5 pF against "
                   f"{extra * 1e12:g} pF x VDD x f",
                   figure(figures, "supply_cmax_ua") - figure(figures, "supply_ua"), charge, LOAD_CHARGE_OVER_CVF)]


def stress_against_dc(figures):
    vce_dc = max(figure(figures, "vce_q1_low_v"), figure(figures, "vce_q2_high_v"))
    veb_dc = max(figure(figures, name) for name in ("veb_q1_low_v", "veb_q1_high_v", "veb_q2_low_v",
                                                    "veb_q2_high_v"))
    low, high = STRESS_OVER_DC_V
    return [between("largest npn13G2 VCE over the transients less that of the DC states",
                    figure(figures, "vce_max_v") - vce_dc, low, high, "V"),
            between("largest npn13G2 reverse VEB over the transients less that of the DC states",
                    figure(figures, "veb_rev_max_v") - veb_dc, low, high, "V")]


def collector_two_ways(figures):
    total = max(figure(figures, "ic_q1_total_ma"), figure(figures, "ic_q2_total_ma"))
    per_emitter = figure(figures, "ic_edge_cmax_ma")
    if figure(figures, "ic_max_ma") < per_emitter:
        raise CrossCheckError("the largest collector current is below that of the edges into the max_capacitance")
    return [agree("collector current into the max_capacitance, per emitter x emitters against ngspice's measure",
                  per_emitter * figure(figures, "npn_emitters"), total, COLLECTOR_AGREEMENT)]


CHECKS = {
    "bias": [tail_against_mirror],
    "latch_x1": [swing_against_ir, tail_against_mirror, delay_two_ways],
    "latch_x1_div2": [tail_against_mirror],
    "buf_x1": [buffer_swing_against_ir, common_mode_against_drop, buffer_tail_against_mirror],
    "s2d": [skew_two_ways],
    "cml2cmos": [levels_against_dc, converter_delay_two_ways],
    "chain": [division_by_count, tail_against_mirror],
    "schm_bicmos": [schmitt_delay_two_ways, hysteresis_two_methods, thresholds_against_hand,
                    supply_against_load_charge, stress_against_dc, collector_two_ways],
    "schm_cmos": [schmitt_delay_two_ways, hysteresis_two_methods, thresholds_against_hand,
                  supply_against_load_charge],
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
            if verdict not in ("PASS", "NOTE"):
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
