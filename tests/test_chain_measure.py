"""Measurement tests of the CML chain benches"""

import pytest

from jetsam import measure
from jetsam.measure import MeasureError

PS, NS = 1e-12, 1e-9
VDD = 1.2
STEP = 1 * PS


def square(crossings, low, high, ramp=20 * PS, begin=0.0, end=10 * NS, start_high=False):
    """A waveform that ramps between low and high centred on each crossing, sampled every picosecond"""
    time, values = [], []
    steps = round((end - begin) / STEP)
    for n in range(steps + 1):
        t = begin + n * STEP
        level = start_high
        value = high if level else low
        for centre in crossings:
            if t >= centre + ramp / 2:
                level = not level
                value = high if level else low
            elif t > centre - ramp / 2:
                share = (t - (centre - ramp / 2)) / ramp
                value = low + (high - low) * (share if not level else 1 - share)
                break
        time.append(t)
        values.append(value)
    return time, values


def input_edges(first=0.5 * NS, count=19, half=0.5 * NS):
    return [first + k * half for k in range(count)]


def delayed(edges, rise, fall, start_high=False):
    """Output crossings that follow each input edge by rise or fall, the first edge rising unless start_high"""
    found = []
    for k, edge in enumerate(edges):
        rising = (k % 2 == 0) != start_high
        extra = rise if rising else fall
        found.append(edge + (extra[k // 2 % len(extra)] if isinstance(extra, list) else extra))
    return found


# delays that follow each reference edge

@pytest.mark.parametrize("rise, fall", [(40 * PS, 60 * PS), (60 * PS, 40 * PS)])
def test_following_delays(rise, fall):
    edges = input_edges()
    time, reference = square(edges, -0.3, 0.3)
    _, output = square(delayed(edges, rise, fall), 0.0, VDD)
    got = measure.following_delays(time, reference, output, 3.5 * NS, 0.0, VDD / 2)
    print(f"rise {rise / PS:.0f} ps, fall {fall / PS:.0f} ps: got {got[0] / PS:.2f} and {got[1] / PS:.2f} ps")
    assert got == pytest.approx((rise, fall), abs=0.5 * PS)


@pytest.mark.parametrize("delays", [[40 * PS, 55 * PS], [55 * PS, 40 * PS]])
def test_following_delays_worst_cycle(delays):
    edges = input_edges()
    time, reference = square(edges, -0.3, 0.3)
    _, output = square(delayed(edges, delays, 30 * PS), 0.0, VDD)
    rise, _ = measure.following_delays(time, reference, output, 3.5 * NS, 0.0, VDD / 2)
    print(f"cycle delays {[d / PS for d in delays]} ps: worst {rise / PS:.2f} ps")
    assert rise == pytest.approx(55 * PS, abs=0.5 * PS)


def test_following_delays_inverting():
    edges = input_edges()
    time, reference = square(edges, 0.0, VDD)
    _, output = square(delayed(edges, 35 * PS, 45 * PS), 0.0, VDD, start_high=True)
    got = measure.following_delays(time, reference, output, 3.5 * NS, VDD / 2, VDD / 2, inverting=True)
    assert got == pytest.approx((35 * PS, 45 * PS), abs=0.5 * PS)


def test_output_that_misses_an_edge_fails():
    edges = input_edges()
    time, reference = square(edges, -0.3, 0.3)
    output_edges = delayed(edges, 40 * PS, 40 * PS)
    del output_edges[10:12]
    _, output = square(output_edges, 0.0, VDD)
    with pytest.raises(MeasureError, match="does not follow"):
        measure.following_delays(time, reference, output, 3.5 * NS, 0.0, VDD / 2)


# skew of a complementary pair

@pytest.mark.parametrize("rise_apart, fall_apart", [(3 * PS, 7 * PS), (7 * PS, 3 * PS)])
def test_pair_skew(rise_apart, fall_apart):
    edges = input_edges()
    time, source = square(edges, 0.0, VDD)
    _, true = square(delayed(edges, 50 * PS + rise_apart, 50 * PS), 0.0, VDD)
    _, complement = square(delayed(edges, 50 * PS, 50 * PS + fall_apart), 0.0, VDD, start_high=True)
    got = measure.pair_skew(time, source, true, complement, 3.5 * NS, VDD / 2)
    print(f"apart {rise_apart / PS:.0f} and {fall_apart / PS:.0f} ps: got {got[0] / PS:.2f} and {got[1] / PS:.2f} ps")
    assert got == pytest.approx((rise_apart, fall_apart), abs=0.5 * PS)


def test_pair_skew_needs_both_outputs():
    edges = input_edges()
    time, source = square(edges, 0.0, VDD)
    _, true = square(delayed(edges, 50 * PS, 50 * PS), 0.0, VDD)
    complement = [VDD] * len(time)
    with pytest.raises(MeasureError, match="do not both switch"):
        measure.pair_skew(time, source, true, complement, 3.5 * NS, VDD / 2)


# levels held at the input edges

def levels_table(low_levels, high_levels):
    """An output that settles to the given low and high levels in turn, switching 100 ps after each edge"""
    edges = input_edges()
    time, reference = square(edges, -0.2, 0.2)
    crossings = delayed(edges, 100 * PS, 100 * PS)
    output = []
    for t in time:
        passed = sum(1 for c in crossings if c <= t)
        index = passed // 2
        output.append(high_levels[index % len(high_levels)] if passed % 2 else low_levels[index % len(low_levels)])
    return time, reference, output


@pytest.mark.parametrize("lows, highs", [([0.01, 0.05], [1.19, 1.15]), ([0.05, 0.01], [1.15, 1.19])])
def test_held_levels_take_the_worst(lows, highs):
    time, reference, output = levels_table(lows, highs)
    low, high = measure.held_levels(time, reference, output, 3.5 * NS, VDD / 2)
    print(f"lows {lows}, highs {highs}: low {low:.3f} V, high {high:.3f} V")
    assert (low, high) == pytest.approx((0.05, 1.15))


def test_held_levels_of_a_stuck_output_fail():
    time, reference, _ = levels_table([0.0], [VDD])
    with pytest.raises(MeasureError, match="one level"):
        measure.held_levels(time, reference, [0.0] * len(time), 3.5 * NS, VDD / 2)


# whole benches from tables

def test_cml2cmos_figures():
    time, reference, output = levels_table([0.012], [1.188])
    table = {"time": time, "v(vdd)": [VDD] * len(time), "v(a)": [VDD - 0.1 + r / 2 for r in reference],
             "v(an)": [VDD - 0.1 - r / 2 for r in reference], "v(y)": output}
    figures = measure.cml2cmos(table)
    print(figures)
    assert figures["vol_pct"] == pytest.approx(1.0)
    assert figures["voh_pct"] == pytest.approx(99.0)
    assert figures["delay_rise_ps"] == pytest.approx(100, abs=1)


def test_unsteady_supply_fails():
    time, reference, output = levels_table([0.0], [VDD])
    table = {"time": time, "v(vdd)": [VDD * (1 + 0.01 * (n % 2)) for n in range(len(time))],
             "v(a)": reference, "v(an)": [0.0] * len(time), "v(y)": output}
    with pytest.raises(MeasureError, match="steady"):
        measure.cml2cmos(table)


def test_s2d_figures_with_the_kit_pair():
    edges = input_edges()
    time, a = square(edges, 0.0, VDD)
    _, y = square(delayed(edges, 52 * PS, 50 * PS), 0.0, VDD)
    _, yn = square(delayed(edges, 50 * PS, 54 * PS), 0.0, VDD, start_high=True)
    _, kit_y = square(delayed(edges, 80 * PS, 75 * PS), 0.0, VDD)
    _, kit_yn = square(delayed(edges, 30 * PS, 35 * PS), 0.0, VDD, start_high=True)
    table = {"time": time, "v(vdd)": [VDD] * len(time), "v(a)": a, "v(y)": y, "v(yn)": yn,
             "v(kit_y)": kit_y, "v(kit_yn)": kit_yn}
    figures = measure.s2d(table)
    print(figures)
    assert figures["skew_rise_ps"] == pytest.approx(2, abs=0.5)
    assert figures["skew_fall_ps"] == pytest.approx(4, abs=0.5)
    assert figures["skew_ps"] == figures["skew_fall_ps"]
    assert figures["kit_skew_ps"] == pytest.approx(50, abs=0.5)
    assert figures["kit_delay_ps"] == pytest.approx(80, abs=0.5)


def test_buffer_figures():
    edges = input_edges()
    time, a = square(edges, VDD - 0.3, VDD)
    _, an = square(edges, VDD - 0.3, VDD, start_high=True)
    _, y = square(delayed(edges, 70 * PS, 70 * PS), VDD - 0.42, VDD - 0.12)
    _, yn = square(delayed(edges, 70 * PS, 70 * PS), VDD - 0.42, VDD - 0.12, start_high=True)
    figures = measure.buf_x1({"time": time, "v(a)": a, "v(an)": an, "v(y)": y, "v(yn)": yn})
    print(figures)
    assert figures["swing_mv"] == pytest.approx(300, abs=1)
    assert figures["delay_ps"] == pytest.approx(70, abs=0.5)


@pytest.mark.parametrize("output_edges, divides", [(None, 1), ("stuck", 0)])
def test_chain_figures(output_edges, divides):
    edges = input_edges(count=27)
    time, ck = square(edges, VDD - 0.5, VDD - 0.2, end=14 * NS)
    _, ckn = square(edges, VDD - 0.5, VDD - 0.2, start_high=True, end=14 * NS)
    falling = edges[1::2]
    q_edges = [edge + 120 * PS for edge in falling] if output_edges is None else [falling[0] + 120 * PS]
    _, q = square(q_edges, VDD - 0.3, VDD, end=14 * NS)
    _, qn = square(q_edges, VDD - 0.3, VDD, start_high=True, end=14 * NS)
    figures = measure.chain({"time": time, "v(ck)": ck, "v(ckn)": ckn, "v(q)": q, "v(qn)": qn})
    print(figures)
    assert figures["divides"] == divides
    assert (figures["output_edges"] == figures["clock_edges"]) == bool(divides)
