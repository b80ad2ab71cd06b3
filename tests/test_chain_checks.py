"""Cross-check and bench-judge tests of the CML chain benches"""

import pytest

from jetsam import benchcheck, crosscheck
from jetsam.crosscheck import CrossCheckError


def figures(**values):
    return {name: [value] for name, value in values.items()}


def verdicts(check, found):
    results = check(found)
    for verdict, text in results:
        print(f"{verdict} {text}")
    return [verdict for verdict, _ in results]


# buffer: swing, high level and tail against hand values

# itail x (rcm + rload / 2) = 200 uA x 1350 ohm = 270 mV below VDD
BUFFER = dict(itail_ua=200.0, rload_ohm=1500.0, rcm_ohm=600.0, vdd_v=1.2, swing_mv=300.0, swing_settled_mv=295.0,
              cm_v=0.93)


@pytest.mark.parametrize("name, ratio, expected", [
    ("swing_mv", 0.799, ["FAIL", "PASS"]), ("swing_mv", 0.801, ["PASS", "PASS"]),
    ("swing_mv", 1.099, ["PASS", "PASS"]), ("swing_mv", 1.101, ["FAIL", "PASS"]),
    ("swing_settled_mv", 0.799, ["PASS", "FAIL"]), ("swing_settled_mv", 0.801, ["PASS", "PASS"]),
    ("swing_settled_mv", 1.019, ["PASS", "PASS"]), ("swing_settled_mv", 1.021, ["PASS", "FAIL"]),
])
def test_buffer_swing_bounds(name, ratio, expected):
    found = figures(**dict(BUFFER, **{name: 300.0 * ratio}))
    assert verdicts(crosscheck.buffer_swing_against_ir, found) == expected


@pytest.mark.parametrize("ratio, expected", [(0.949, "FAIL"), (0.951, "PASS"), (1.049, "PASS"), (1.051, "FAIL")])
def test_common_mode_bounds(ratio, expected):
    found = figures(**dict(BUFFER, cm_v=1.2 - 0.27 * ratio))
    assert verdicts(crosscheck.common_mode_against_drop, found) == [expected]


@pytest.mark.parametrize("changes", [{"rcm_ohm": 300.0}, {"rload_ohm": 3000.0}, {"itail_ua": 100.0}])
def test_common_mode_catches_a_factor_of_two(changes):
    assert verdicts(crosscheck.common_mode_against_drop, figures(**dict(BUFFER, **changes))) == ["FAIL"]


@pytest.mark.parametrize("current, expected", [(179.8, "FAIL"), (180.2, "PASS"), (219.8, "PASS"), (220.2, "FAIL")])
def test_buffer_tail_bounds(current, expected):
    assert verdicts(crosscheck.buffer_tail_against_mirror, figures(itail_ua=current)) == [expected]


# skew and converter delay, every cycle against one cycle

def skew(rise, fall, one_rise, one_fall):
    return figures(skew_rise_ps=rise, skew_fall_ps=fall, skew_ps=max(rise, fall), skew_one_rise_ps=one_rise,
                   skew_one_fall_ps=one_fall)


@pytest.mark.parametrize("found, expected", [
    (skew(3.0, 5.0, 3.99, 5.0), ["PASS", "PASS"]),
    (skew(3.0, 5.0, 4.01, 5.0), ["FAIL", "PASS"]),
    (skew(5.0, 3.0, 5.0, 1.99), ["PASS", "FAIL"]),
])
def test_skew_agreement(found, expected):
    assert verdicts(crosscheck.skew_two_ways, found) == expected


@pytest.mark.parametrize("rise, fall", [(3.0, 5.0), (5.0, 3.0)])
def test_skew_that_is_not_the_larger_edge_is_refused(rise, fall):
    found = skew(rise, fall, rise, fall)
    found["skew_ps"] = [min(rise, fall)]
    with pytest.raises(CrossCheckError, match="larger"):
        crosscheck.skew_two_ways(found)


def converter(**changes):
    values = dict(vol_pct=0.5, vol_dc_pct=0.0, voh_pct=99.5, voh_dc_pct=100.0, delay_rise_ps=180.0,
                  delay_fall_ps=230.0, delay_one_rise_ps=180.0, delay_one_fall_ps=230.0)
    values.update(changes)
    values.setdefault("delay_ps", max(values["delay_rise_ps"], values["delay_fall_ps"]))
    return figures(**values)


@pytest.mark.parametrize("changes, expected", [
    ({"vol_pct": 1.99}, ["PASS", "PASS"]),
    ({"vol_pct": 2.01}, ["FAIL", "PASS"]),
    ({"voh_pct": 97.99}, ["PASS", "FAIL"]),
    ({"voh_dc_pct": 50.0}, ["PASS", "FAIL"]),
])
def test_levels_against_dc(changes, expected):
    assert verdicts(crosscheck.levels_against_dc, converter(**changes)) == expected


@pytest.mark.parametrize("changes, expected", [
    ({"delay_one_rise_ps": 181.01}, ["FAIL", "PASS"]),
    ({"delay_one_fall_ps": 229.01}, ["PASS", "PASS"]),
    ({"delay_one_rise_ps": 230.0, "delay_one_fall_ps": 180.0}, ["FAIL", "FAIL"]),
])
def test_converter_delay_agreement(changes, expected):
    assert verdicts(crosscheck.converter_delay_two_ways, converter(**changes)) == expected


def test_converter_delay_that_is_not_the_slower_edge_is_refused():
    with pytest.raises(CrossCheckError, match="slower"):
        crosscheck.converter_delay_two_ways(converter(delay_ps=180.0))


# the division verdict against counted edges

@pytest.mark.parametrize("divides, output, expected", [(1, 10, "PASS"), (1, 11, "PASS"), (1, 12, "FAIL"),
                                                       (0, 10, "FAIL"), (0, 3, "PASS"), (0, 20, "PASS")])
def test_division_by_count(divides, output, expected):
    found = figures(divides=divides, clock_edges=10, output_edges=output)
    assert verdicts(crosscheck.division_by_count, found) == [expected]


@pytest.mark.parametrize("divides, clock", [(0.5, 10), (1, 7)])
def test_division_that_cannot_be_judged(divides, clock):
    with pytest.raises(CrossCheckError, match="cannot judge"):
        crosscheck.division_by_count(figures(divides=divides, clock_edges=clock, output_edges=clock))


def test_missing_figure_is_refused():
    with pytest.raises(CrossCheckError, match="no figure vdd_v"):
        crosscheck.common_mode_against_drop(figures(itail_ua=200.0, rcm_ohm=600.0, rload_ohm=1500.0, cm_v=0.93))


# the bench judge on run folders

CHAIN = {"divides": 1, "swing_mv": 300.0, "clock_swing_mv": 320.0, "clock_high_v": 0.94, "clock_low_v": 0.64,
         "tail_v": 0.306, "tail_min_v": 0.254, "itail_ua": 184.0, "supply_ua": 620.0, "clock_edges": 10,
         "output_edges": 10}


def chain_runs(folder, **ss_changes):
    for corner, changes in (("tt", {}), ("ss", ss_changes)):
        run = folder / "chain" / corner
        run.mkdir(parents=True)
        values = dict(CHAIN, **changes)
        (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items() if value is not None))
    return folder


def test_benchcheck_passes_a_clean_chain(tmp_path, capsys):
    assert benchcheck.main([str(chain_runs(tmp_path)), "chain"]) == 0
    assert "MET chain.tail_v at ss" in capsys.readouterr().out


@pytest.mark.parametrize("tail, status", [(0.2699, 1), (0.2701, 0)])
def test_benchcheck_tail_budget(tmp_path, monkeypatch, tail, status):
    monkeypatch.setattr(benchcheck, "pending_keys", lambda: set())
    assert benchcheck.main([str(chain_runs(tmp_path, tail_v=tail)), "chain"]) == status


def test_benchcheck_pending_budget_is_printed_not_failed(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(benchcheck, "pending_keys", lambda: {"brief:budget:buffer-clock-tail-ss"})
    assert benchcheck.main([str(chain_runs(tmp_path, tail_v=0.25)), "chain"]) == 0
    assert "open in signoff/pending" in capsys.readouterr().out


def test_benchcheck_miss_of_the_division_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(benchcheck, "pending_keys", lambda: set())
    assert benchcheck.main([str(chain_runs(tmp_path, divides=0, output_edges=2)), "chain"]) == 1


def test_benchcheck_missing_figure_fails(tmp_path, capsys):
    assert benchcheck.main([str(chain_runs(tmp_path, tail_min_v=None)), "chain"]) == 1
    assert "no figure tail_min_v" in capsys.readouterr().out


def test_benchcheck_garbled_figure_fails(tmp_path, capsys):
    folder = chain_runs(tmp_path)
    log = folder / "chain" / "ss" / "run.log"
    log.write_text(log.read_text().replace("tail_v = 0.306", "tail_v = 0.3o6"))
    assert benchcheck.main([str(folder), "chain"]) == 1
    assert "is not a number" in capsys.readouterr().out


def test_benchcheck_missing_run_fails(tmp_path, capsys):
    assert benchcheck.main([str(tmp_path), "chain"]) == 1
    assert "no such run log" in capsys.readouterr().out


def test_benchcheck_unknown_bench(tmp_path):
    assert benchcheck.main([str(tmp_path), "nokit_bench"]) == 2
