"""Cross-check tests"""

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from jetsam import crosscheck
from jetsam.crosscheck import CrossCheckError
from runs import run_folder

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss")

# a latch_x1 run by hand: itail x rload is 300 mV, both delay methods give 100 ps rising and 120 ps falling
NOMINAL = {"itail_ua": 200.0, "rload_ohm": 1500.0, "swing_mv": 330.0, "swing_settled_mv": 290.0,
           "clk_q_rise_ps": 100.0, "clk_q_fall_ps": 120.0, "clk_q_side_rise_ps": 100.0, "clk_q_side_fall_ps": 120.0}
IR_MV = 300.0


def latch_figures(**changes):
    values = dict(NOMINAL, **changes)
    values.setdefault("clk_q_ps", max(values["clk_q_rise_ps"], values["clk_q_fall_ps"]))
    values.setdefault("clk_q_side_ps", max(values["clk_q_side_rise_ps"], values["clk_q_side_fall_ps"]))
    return {name: [value] for name, value in values.items()}


def edges(differential, side):
    return {"clk_q_rise_ps": differential[0], "clk_q_fall_ps": differential[1],
            "clk_q_side_rise_ps": side[0], "clk_q_side_fall_ps": side[1]}


def judged(check, figures):
    results = check(figures)
    for verdict, text in results:
        print(f"{verdict} {text}")
    return [verdict for verdict, _ in results]


# bounds of each check

@pytest.mark.parametrize("name, ratio, expected", [
    ("swing_mv", 0.899, ["FAIL", "PASS"]),
    ("swing_mv", 0.901, ["PASS", "PASS"]),
    ("swing_mv", 1.199, ["PASS", "PASS"]),
    ("swing_mv", 1.201, ["FAIL", "PASS"]),
    ("swing_settled_mv", 0.899, ["PASS", "FAIL"]),
    ("swing_settled_mv", 0.901, ["PASS", "PASS"]),
    ("swing_settled_mv", 1.019, ["PASS", "PASS"]),
    ("swing_settled_mv", 1.021, ["PASS", "FAIL"]),
])
def test_swing_bounds(name, ratio, expected):
    print(f"{name} at {ratio} x itail x rload")
    assert judged(crosscheck.swing_against_ir, latch_figures(**{name: ratio * IR_MV})) == expected


@pytest.mark.parametrize("ratio, expected", [(0.849, "FAIL"), (0.851, "PASS"), (1.019, "PASS"), (1.021, "FAIL")])
def test_tail_bounds(ratio, expected):
    print(f"itail_ua at {ratio} x 10 x 20 uA")
    assert judged(crosscheck.tail_against_mirror, {"itail_ua": [ratio * 200.0]}) == [expected]


@pytest.mark.parametrize("scale, expected", [(0.899, "FAIL"), (0.901, "PASS"), (1.099, "PASS"), (1.101, "FAIL")])
def test_delay_mean_bounds(scale, expected):
    print(f"side-method edges at {scale} x the differential ones")
    figures = latch_figures(**edges((100.0, 120.0), (100.0 * scale, 120.0 * scale)))
    assert judged(crosscheck.delay_two_ways, figures) == [expected, "PASS"]


# Spread the edges of one method so that the means stay within 10% while the slower edges part.
@pytest.mark.parametrize("differential, side, expected", [
    ((100.0, 100.0), (75.1, 124.9), "PASS"),
    ((100.0, 100.0), (74.9, 125.1), "FAIL"),
    ((60.0, 100.0), (75.1, 75.1), "PASS"),
    ((60.0, 100.0), (74.9, 74.9), "FAIL"),
])
def test_delay_slower_bounds(differential, side, expected):
    print(f"differential edges {differential} ps, side edges {side} ps")
    assert judged(crosscheck.delay_two_ways, latch_figures(**edges(differential, side))) == ["PASS", expected]


# the slower edge in either order

ORDERS = {"rise slower": (130.0, 100.0), "fall slower": (100.0, 130.0)}


@pytest.mark.parametrize("side", ORDERS, ids=lambda order: f"side {order}")
@pytest.mark.parametrize("differential", ORDERS, ids=lambda order: f"differential {order}")
def test_delay_picks_slower_edge(differential, side):
    figures = latch_figures(**edges(ORDERS[differential], ORDERS[side]))
    results = crosscheck.delay_two_ways(figures)
    for verdict, text in results:
        print(f"{verdict} {text}")
    assert [verdict for verdict, _ in results] == ["PASS", "PASS"]
    assert "130 and 130" in results[1][1]


@pytest.mark.parametrize("order", ["rise slower", "fall slower"])
@pytest.mark.parametrize("spread", ["differential", "side"])
def test_delay_slower_edges_apart_fail(spread, order):
    spread_edges = (150.0, 70.0) if order == "rise slower" else (70.0, 150.0)
    pair = (spread_edges, (110.0, 110.0)) if spread == "differential" else ((110.0, 110.0), spread_edges)
    print(f"{spread} edges {spread_edges} ps against 110 ps on both edges")
    assert judged(crosscheck.delay_two_ways, latch_figures(**edges(*pair))) == ["PASS", "FAIL"]


# figures that cannot be compared, on either side

UNCOMPARABLE = {"negative": -110.0, "zero": 0.0, "infinite": math.inf, "nan": math.nan}


@pytest.mark.parametrize("side", ["first", "second"])
@pytest.mark.parametrize("value", UNCOMPARABLE.values(), ids=UNCOMPARABLE.keys())
def test_agree_refuses(value, side):
    pair = (value, 110.0) if side == "first" else (110.0, value)
    print(f"agree{pair}")
    with pytest.raises(CrossCheckError, match="cannot compare"):
        crosscheck.agree("delay", *pair, 0.10)


@pytest.mark.parametrize("negated", ["differential", "side"])
def test_negative_delay_is_refused(negated):
    differential, side = (100.0, 120.0), (100.0, 120.0)
    if negated == "differential":
        differential = (-100.0, -120.0)
    else:
        side = (-100.0, -120.0)
    print(f"{negated} edges negated: differential {differential} ps, side {side} ps")
    with pytest.raises(CrossCheckError, match="cannot compare"):
        crosscheck.delay_two_ways(latch_figures(**edges(differential, side)))


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("reported", ["clk_q_ps", "clk_q_side_ps"])
def test_reported_delay_not_slower_edge(reported, order):
    print(f"{reported} given as the faster edge, {order}")
    figures = latch_figures(**edges(ORDERS[order], ORDERS[order]), **{reported: 100.0})
    with pytest.raises(CrossCheckError, match="not the slower of its two edges"):
        crosscheck.delay_two_ways(figures)


# hand-made run logs

def test_case_logs_pass(tmp_path, capsys):
    assert crosscheck.main(["latch_x1", str(run_folder("latch_x1_tt", tmp_path / "latch"))]) == 0
    assert crosscheck.main(["bias", str(run_folder("bias_tt", tmp_path / "bias"))]) == 0
    out = capsys.readouterr().out
    print(out, end="")
    assert out.count("PASS ") == 6
    assert "FAIL" not in out


def test_lines_that_are_not_figures_are_ignored(tmp_path):
    figures = crosscheck.read_figures(run_folder("latch_x1_tt", tmp_path / "tt"))
    print(f"figures read: {', '.join(sorted(figures))}")
    assert not {"Doing", "TEMP", "TNOM", "itail", "isupply", "Node", "Note"} & set(figures)
    assert figures["itail_ua"] == [190.2973]
    assert figures["tail_v"] == [0.35058]
    assert figures["tail_min_v"] == [0.3045783]
    assert figures["swing_mv"] == [315.179]
    assert len(figures["nt"]) == 2


def test_meas_line_does_not_shadow_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text(
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
        "itail_ua            =  1.000000e+00 from=  3.500000e-09 to=  9.500500e-09\n"
        "itail_ua = 1.9029730000e+02\n")
    assert crosscheck.figure(crosscheck.read_figures(tmp_path), "itail_ua") == 190.2973


def test_same_value_printed_twice_is_one_figure(tmp_path):
    folder = run_folder("latch_x1_tt", tmp_path / "tt")
    with open(folder / "post.log", "a") as handle:
        handle.write("swing_mv = 315.179\n")
    assert judged(crosscheck.swing_against_ir, crosscheck.read_figures(folder)) == ["PASS", "PASS"]


# broken run logs

def replace(log, old, new):
    def edit(folder):
        path = folder / log
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return edit


def empty(log):
    def edit(folder):
        (folder / log).write_text("")
    return edit


def remove(*logs):
    def edit(folder):
        for log in logs:
            (folder / log).unlink()
    return edit


BROKEN = {
    "no run.log": (remove("run.log"), "no such run log"),
    "empty folder": (remove("run.log", "post.log"), "no such run log"),
    "empty run.log": (empty("run.log"), "no figure itail_ua"),
    "figure missing": (replace("post.log", "clk_q_side_fall_ps = 124.28\n", ""), "no figure clk_q_side_fall_ps"),
    "printed twice in post.log": (replace("post.log", "swing_mv = 315.179\n", "swing_mv = 315.179\nswing_mv = 290.0\n"),
                                  "swing_mv 2 times with different values"),
    "run.log and post.log disagree": (replace("post.log", "swing_mv = 315.179\n", "swing_mv = 315.179\nitail_ua = 180\n"),
                                      "itail_ua 2 times with different values"),
    "not a number": (replace("post.log", "swing_mv = 315.179", "swing_mv = abc"), "'abc' is not a number"),
    "nan": (replace("post.log", "swing_mv = 315.179", "swing_mv = nan"), "'nan' is not a number"),
    "overflow": (replace("post.log", "swing_mv = 315.179", "swing_mv = 1e999"), "'1e999' is not finite"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_log_fails(tmp_path, capsys, case):
    edit, message = BROKEN[case]
    folder = run_folder("latch_x1_tt", tmp_path / "tt")
    edit(folder)
    print(f"case: {case}")
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.run("latch_x1", folder)
    assert crosscheck.main(["latch_x1", str(folder)]) == 1
    out = capsys.readouterr().out
    assert re.search(f"^FAIL .*{message}", out, re.MULTILINE)


def test_one_broken_folder_fails_the_command(tmp_path, capsys):
    good = run_folder("latch_x1_tt", tmp_path / "good")
    empty = tmp_path / "empty"
    empty.mkdir()
    assert crosscheck.main(["latch_x1", str(good), str(empty)]) == 1
    out = capsys.readouterr().out
    print(out, end="")
    assert out.count("PASS ") == 5
    assert out.count("FAIL ") == 1


@pytest.mark.parametrize("argv", [[], ["latch_x1"]])
def test_usage(capsys, argv):
    assert crosscheck.main(argv) == 2
    assert "usage: python -m jetsam.crosscheck" in capsys.readouterr().err


def test_unknown_bench_is_usage(tmp_path, capsys):
    assert crosscheck.main(["latch_x2", str(run_folder("latch_x1_tt", tmp_path / "tt"))]) == 2


# a factor of two or a swapped sense in the hand-made tt run

def doubled(value):
    return 2 * value


def halved(value):
    return value / 2


def negated(value):
    return -value


def other_clock_edge(value):
    return value + 500.0


MISTAKES = [
    ("itail doubled", {"itail_ua": doubled}, crosscheck.swing_against_ir, ["FAIL", "FAIL"]),
    ("itail doubled", {"itail_ua": doubled}, crosscheck.tail_against_mirror, ["FAIL"]),
    ("rload doubled", {"rload_ohm": doubled}, crosscheck.swing_against_ir, ["FAIL", "FAIL"]),
    ("rload halved", {"rload_ohm": halved}, crosscheck.swing_against_ir, ["FAIL", "FAIL"]),
    ("tail halved", {"itail_ua": halved}, crosscheck.tail_against_mirror, ["FAIL"]),
    ("Q and QN swapped", {"swing_settled_mv": negated}, crosscheck.swing_against_ir, ["PASS", "FAIL"]),
    ("negative swing", {"swing_mv": negated}, crosscheck.swing_against_ir, ["FAIL", "PASS"]),
    ("side delay from the other clock edge",
     {name: other_clock_edge for name in ("clk_q_side_ps", "clk_q_side_rise_ps", "clk_q_side_fall_ps")},
     crosscheck.delay_two_ways, ["FAIL", "FAIL"]),
]


@pytest.mark.parametrize("case, changes, check, expected", MISTAKES,
                         ids=[f"{case}, {check.__name__}" for case, _, check, _ in MISTAKES])
def test_mistake_is_caught(tmp_path, case, changes, check, expected):
    figures = crosscheck.read_figures(run_folder("latch_x1_tt", tmp_path / "tt"))
    print(f"case: {case}")
    assert judged(check, figures) == ["PASS"] * len(expected)
    for name, change in changes.items():
        figures[name] = [change(value) for value in figures[name]]
    assert judged(check, figures) == expected


# one real run of jetsam.check on the latch

@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("check")
    command = [sys.executable, "-m", "jetsam.check", "jd_cml_latch_x1",
               "--build", str(folder / "build"), "--out", str(folder / "out")]
    print(f"running {' '.join(command[1:])}")
    started = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    print(f"jetsam.check exited {done.returncode} after {time.monotonic() - started:.0f} s")
    return done, folder / "out"


def test_real_run_meets_spec(checked):
    done, _ = checked
    assert done.returncode == 0
    for row in ("latch_x1_swing", "latch_x1_itail"):
        for corner in CORNERS:
            assert re.search(rf"^{row}\s+{corner}\s.*\smet$", done.stdout, re.MULTILINE), f"{row} at {corner}"


def test_real_run_record(checked):
    _, out = checked
    record = json.loads((out / "record.json").read_text())
    print(f"record {record['run']}")
    assert {row["corner"] for row in record["rows"]} == set(CORNERS)
    assert set(record["figures"]) == set(CORNERS)
    assert set(record["crosschecks"]) == set(CORNERS)
    assert record["failures"] == []


REAL_CHECKS = [("latch_x1", check) for check in crosscheck.CHECKS["latch_x1"]] + [("bias", crosscheck.tail_against_mirror)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("bench, check", REAL_CHECKS, ids=[f"{bench}-{check.__name__}" for bench, check in REAL_CHECKS])
def test_real_run_cross_checks(checked, bench, check, corner):
    _, out = checked
    folder = out / "signoff" / "spec" / bench / corner
    print(f"{check.__name__} on {folder}")
    verdicts = judged(check, crosscheck.read_figures(folder))
    assert verdicts and set(verdicts) == {"PASS"}
