"""Cross-checks of the Schmitt-trigger benches"""

import math

import pytest

from jetsam import crosscheck
from jetsam.crosscheck import CrossCheckError

# tt: the sine's peak slope is 3.77 mV/ns and the triangle's 0.24 mV/ns, over 2 x 5 ns of decision time
SINE_SLOPE = 2 * math.pi * 1e6 * 0.6
TRIANGLE_SLOPE = 1.2 / 5e-6
HIGH = SINE_SLOPE * 10e-9 * 1e3 + 1.0
LOW = -TRIANGLE_SLOPE * 10e-9 * 1e3 - 1.0

SCHMITT = dict(vdd_v=1.2, hyst_tri_mv=175.0, hyst_sine_mv=179.0, hyst_tri_one_mv=175.0, delay_rise_ps=223.0,
               delay_fall_ps=302.0, delay_ps=302.0, delay_one_rise_ps=223.0, delay_one_fall_ps=302.0,
               vt_rise_v=0.692, vt_fall_v=0.518, vt_plus_hand_v=0.646, vt_minus_hand_v=0.576,
               supply_ua=224.0, supply_cmax_ua=317.75, supply_blk_ua=130.0,
               vce_max_v=1.28, veb_rev_max_v=0.10, vce_q1_low_v=1.194, vce_q2_high_v=1.2, veb_q1_low_v=0.0,
               veb_q1_high_v=0.0, veb_q2_low_v=-0.92, veb_q2_high_v=0.0,
               ic_max_ma=4.58, ic_edge_cmax_ma=4.58, npn_emitters=2, ic_q1_total_ma=8.60, ic_q2_total_ma=9.16)


def figures(**changes):
    return {name: [value] for name, value in dict(SCHMITT, **changes).items()}


def verdicts(check, found):
    results = check(found)
    for verdict, text in results:
        print(f"{verdict} {text}")
    return [verdict for verdict, _ in results]


# the two hysteresis methods

@pytest.mark.parametrize("excess, expected", [(HIGH - 0.01, "PASS"), (HIGH + 0.01, "FAIL"), (LOW + 0.01, "PASS"),
                                              (LOW - 0.01, "FAIL")])
def test_hysteresis_bounds(excess, expected):
    found = figures(hyst_sine_mv=175.0 + excess)
    assert verdicts(crosscheck.hysteresis_two_methods, found)[0] == expected


@pytest.mark.parametrize("sine", [350.0, 87.5], ids=["doubled", "halved"])
def test_hysteresis_catches_a_factor_of_two(sine):
    assert verdicts(crosscheck.hysteresis_two_methods, figures(hyst_sine_mv=sine))[0] == "FAIL"


def test_swapped_thresholds_give_no_hysteresis():
    with pytest.raises(CrossCheckError, match="no hysteresis"):
        crosscheck.hysteresis_two_methods(figures(hyst_sine_mv=-179.0))


@pytest.mark.parametrize("one, expected", [(176.0, "PASS"), (176.01, "FAIL")])
def test_triangle_against_ngspice(one, expected):
    assert verdicts(crosscheck.hysteresis_two_methods, figures(hyst_tri_one_mv=one))[1] == expected


# supply current against the extra load's charge: (1 pF - 0.5 pF) x 1.2 V x 156.25 MHz = 93.75 uA

@pytest.mark.parametrize("ratio, expected", [(0.899, "FAIL"), (0.901, "PASS"), (1.099, "PASS"), (1.101, "FAIL")])
def test_supply_bounds(ratio, expected):
    found = figures(supply_cmax_ua=224.0 + 93.75 * ratio)
    assert verdicts(crosscheck.supply_against_load_charge, found) == [expected]


def test_supply_catches_a_factor_of_two():
    assert verdicts(crosscheck.supply_against_load_charge, figures(supply_cmax_ua=224.0 + 2 * 93.75)) == ["FAIL"]


# npn13G2 stress against the DC states

@pytest.mark.parametrize("vce, expected", [(1.2 + 0.299, "PASS"), (1.2 + 0.301, "FAIL"), (1.1995, "PASS"),
                                           (1.1985, "FAIL")])
def test_vce_bounds(vce, expected):
    assert verdicts(crosscheck.stress_against_dc, figures(vce_max_v=vce))[0] == expected


@pytest.mark.parametrize("first, second", [(1.2, 1.0), (1.0, 1.2)])
def test_vce_takes_the_larger_dc_state(first, second):
    found = figures(vce_q1_low_v=first, vce_q2_high_v=second, vce_max_v=1.2 + 0.31)
    assert verdicts(crosscheck.stress_against_dc, found)[0] == "FAIL"
    found = figures(vce_q1_low_v=first, vce_q2_high_v=second, vce_max_v=1.2 + 0.29)
    assert verdicts(crosscheck.stress_against_dc, found)[0] == "PASS"


def test_forward_vbe_read_as_reverse_fails():
    assert verdicts(crosscheck.stress_against_dc, figures(veb_rev_max_v=0.85))[1] == "FAIL"


@pytest.mark.parametrize("name", ["veb_q1_low_v", "veb_q2_high_v"])
def test_veb_takes_the_largest_dc_state(name):
    found = figures(**{name: 0.2, "veb_rev_max_v": 0.45})
    assert verdicts(crosscheck.stress_against_dc, found)[1] == "PASS"
    found = figures(**{name: 0.2, "veb_rev_max_v": 0.51})
    assert verdicts(crosscheck.stress_against_dc, found)[1] == "FAIL"


# collector current two ways

# agree() measures the gap against the first value, here per emitter x emitters
@pytest.mark.parametrize("per_emitter, expected", [(4.58 / 0.9901, "PASS"), (4.58 / 0.9899, "FAIL"),
                                                   (4.58 * 0.9905, "PASS"), (4.58 * 0.9895, "FAIL")])
def test_collector_bounds(per_emitter, expected):
    found = figures(ic_edge_cmax_ma=per_emitter, ic_max_ma=5.0)
    assert verdicts(crosscheck.collector_two_ways, found) == [expected]


@pytest.mark.parametrize("q1, q2", [(9.16, 8.60), (8.60, 9.16)])
def test_collector_takes_the_larger_device(q1, q2):
    assert verdicts(crosscheck.collector_two_ways, figures(ic_q1_total_ma=q1, ic_q2_total_ma=q2)) == ["PASS"]


def test_collector_peak_below_edges_is_refused():
    with pytest.raises(CrossCheckError, match="below that of the edges into the max_capacitance"):
        crosscheck.collector_two_ways(figures(ic_max_ma=4.0))


def test_collector_missing_figure_is_refused():
    found = figures()
    del found["npn_emitters"]
    with pytest.raises(CrossCheckError, match="no figure npn_emitters"):
        crosscheck.collector_two_ways(found)


# the hand equations are printed, never judged

def test_hand_thresholds_are_notes():
    assert verdicts(crosscheck.thresholds_against_hand, figures(vt_rise_v=0.9)) == ["NOTE", "NOTE"]


def test_notes_do_not_fail_a_run(tmp_path, capsys):
    lines = [f"{name} = {value}" for name, value in SCHMITT.items()]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert crosscheck.main(["schm_bicmos", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "NOTE rising threshold against equation 6.1" in printed


def test_a_failure_fails_the_run(tmp_path, capsys):
    lines = [f"{name} = {value}" for name, value in dict(SCHMITT, supply_cmax_ua=600.0).items()]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert crosscheck.main(["schm_cmos", str(tmp_path)]) == 1
