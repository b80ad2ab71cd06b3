"""Tests of jetsam.check's steps"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jetsam import check
from jetsam.check import CheckError
from runs import run_folder

ROOT = Path(__file__).resolve().parents[1]
LATCH = "jd_cml_latch_x1"

AT_LEAST = {"name": "bias_itail", "min": 170, "unit": "uA"}
AT_MOST = {"name": "bias_itail", "max": 230, "unit": "uA"}
WINDOW = {"name": "bias_itail", "min": 170, "max": 230, "unit": "uA"}
STRETCH = {"name": "div2_fmax_ss", "stretch": True, "unit": "GHz"}


# row judgement

@pytest.mark.parametrize("row, value, expected", [
    (AT_LEAST, 169.99, "missed"),
    (AT_LEAST, 170, "met"),
    (AT_LEAST, None, "not measured"),
    (AT_MOST, 230, "met"),
    (AT_MOST, 230.01, "missed"),
    (WINDOW, 169.99, "missed"),
    (WINDOW, 200, "met"),
    (WINDOW, 230.01, "missed"),
    (WINDOW, None, "not measured"),
    (STRETCH, 1.4, "stretch"),
    (STRETCH, None, "stretch"),
])
def test_judge(row, value, expected):
    print(f"{check.limit_text(row)}: {value} is {expected}")
    assert check.judge(row, value) == expected


@pytest.mark.parametrize("row", [AT_LEAST, AT_MOST, WINDOW], ids=["min", "max", "both"])
def test_judge_nan_is_not_met(row):
    assert check.judge(row, math.nan) != "met"


@pytest.mark.parametrize("row, expected", [
    (AT_LEAST, "at least 170"),
    (AT_MOST, "at most 230"),
    (WINDOW, "at least 170, at most 230"),
    ({"name": "div2_fmax", "min": 2.0}, "at least 2"),
    (STRETCH, "stretch"),
    ({"name": "bias_itail"}, "stretch"),
])
def test_limit_text(row, expected):
    assert check.limit_text(row) == expected


# names and parameters

@pytest.mark.parametrize("params, expected", [
    ({}, ""),
    ({"itail": "200u"}, "itail200u"),
    ({"w": "2.0", "rload": "3k", "itail": "200u"}, "itail200u-rload3k-w2.0"),
])
def test_parameter_tag(params, expected):
    assert check.parameter_tag(params) == expected


@pytest.mark.parametrize("cell, params, expected", [
    (LATCH, {}, True),
    (LATCH, {"itail": "200u", "rload": "1.5k", "w": "12.0"}, True),
    (LATCH, {"itail": "400u"}, False),
    (LATCH, {"rfilter": "4k"}, False),
    ("jd_bias", {"rfilter": "4k"}, True),
    ("jd_bias", {"itail": "200u"}, False),
])
def test_library_params(cell, params, expected):
    assert check.library_params(cell, params) is expected


# tools

def test_tools_found():
    check.find_tools()


@pytest.mark.parametrize("missing", [("signoff",), ("ngspice",), ("signoff", "ngspice")])
def test_tool_missing(monkeypatch, missing):
    which = shutil.which
    monkeypatch.setattr(check.shutil, "which", lambda tool: None if tool in missing else which(tool))
    with pytest.raises(CheckError, match=f"missing tool: {', '.join(missing)}$"):
        check.find_tools()


def test_klayout_module_missing(monkeypatch):
    find_spec = check.importlib.util.find_spec
    monkeypatch.setattr(check.importlib.util, "find_spec", lambda name: None if name == "klayout" else find_spec(name))
    with pytest.raises(CheckError, match="missing tool: the klayout Python module"):
        check.find_tools()


# command line

def test_unknown_cell(capsys):
    assert check.main(["nocell"]) == check.USAGE == 2
    out = capsys.readouterr().out
    print(out, end="")
    assert "unknown cell nocell" in out
    for cell in check.CELLS:
        assert cell in out


@pytest.mark.parametrize("argv", [[], ["jd_bias", "--length", "2u"], [LATCH, "--itail"]],
                         ids=["no cell", "unknown parameter", "parameter without value"])
def test_bad_arguments(capsys, argv):
    with pytest.raises(SystemExit) as stopped:
        check.main(argv)
    assert stopped.value.code == 2
    assert "usage: python -m jetsam.check" in capsys.readouterr().err


def test_missing_tool_stops_before_build(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    git = shutil.which("git")
    if git:
        (tools / "git").symlink_to(git)
    environment = dict(os.environ, PATH=str(tools))
    command = [os.path.abspath(sys.executable), "-m", "jetsam.check", "jd_bias",
               "--build", str(tmp_path / "build"), "--out", str(tmp_path / "out")]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    assert done.returncode == check.STEP_FAILED == 3
    assert "missing tool: signoff, ngspice" in done.stdout
    assert not (tmp_path / "build").exists()
    assert not (tmp_path / "out").exists()


# the signoff report

def item(name, status="pass"):
    return {"name": name, "status": status, "text": ""}


def good_report():
    names = {
        "drc": ["jd_bias", LATCH, "jd_cml_latch_x10"],
        "lvs": ["jd_bias", "jd_bias/port_order", LATCH, f"{LATCH}/port_order"],
        "pex": ["jd_bias", LATCH],
        "lef": ["jd_bias/pins", f"{LATCH}/cover", f"{LATCH}/pins", f"{LATCH}/size"],
        "original": ["jd_bias", LATCH],
        "logic": [f"{LATCH}/tt/verilog/Q", f"{LATCH}/ss/verilog/QN", "jd_bias/bench", "corners"],
    }
    return {"version": "test", "checks": {check_name: {"items": [item(name) for name in items]}
                                          for check_name, items in names.items()}}


def write_report(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(text)
    return folder


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the report"),
    ("", "cannot read the report"),
    ("{checks: drc}", "cannot read the report"),
    ('{"version": "test"}', "the report has no checks"),
    ('{"checks": []}', "the report has no checks"),
], ids=["missing", "empty", "not JSON", "no checks", "checks not a table"])
def test_read_report_refuses(tmp_path, text, message):
    if text is not None:
        write_report(tmp_path, text)
    with pytest.raises(CheckError, match=message):
        check.read_report(tmp_path)


def test_read_report_refuses_list(tmp_path):
    write_report(tmp_path, "[]")
    with pytest.raises(CheckError):
        check.read_report(tmp_path)


def test_read_report_good(tmp_path):
    write_report(tmp_path, json.dumps(good_report()))
    assert set(check.read_report(tmp_path)["checks"]) == set(check.CELL_CHECKS)


def test_cell_items_good():
    found = [(check_name, entry["name"]) for check_name, entry in check.cell_items(good_report(), LATCH, check.CELL_CHECKS)]
    print("\n".join(f"{check_name} {name}" for check_name, name in found))
    assert found == [("drc", LATCH), ("lvs", LATCH), ("lvs", f"{LATCH}/port_order"), ("pex", LATCH),
                     ("lef", f"{LATCH}/cover"), ("lef", f"{LATCH}/pins"), ("lef", f"{LATCH}/size"),
                     ("original", LATCH), ("logic", f"{LATCH}/tt/verilog/Q"), ("logic", f"{LATCH}/ss/verilog/QN")]


def test_cell_items_logic_may_be_empty():
    report = good_report()
    report["checks"]["logic"]["items"] = [item("corners")]
    assert [check_name for check_name, _ in check.cell_items(report, LATCH, check.CELL_CHECKS)].count("logic") == 0


def test_cell_items_check_missing():
    report = good_report()
    del report["checks"]["pex"]
    with pytest.raises(CheckError, match="the report has no pex check"):
        check.cell_items(report, LATCH, check.CELL_CHECKS)


@pytest.mark.parametrize("check_name", ["drc", "lvs", "lef"])
def test_cell_items_no_item_for_cell(check_name):
    report = good_report()
    report["checks"][check_name]["items"] = [item("jd_bias"), item("jd_cml_latch_x10")]
    with pytest.raises(CheckError, match=f"the report's {check_name} check has no item for {LATCH}"):
        check.cell_items(report, LATCH, check.CELL_CHECKS)


# measured values

VALUES = """row,where,value,unit,netlist
bias_itail,tt,185.11966138,uA,layout
latch_x1_swing,tt,315.179,mV,layout
latch_x1_swing,ss,317.075,mV,layout
"""


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_row_values_good(tmp_path):
    write_values(tmp_path, VALUES)
    assert check.row_values(tmp_path) == {("bias_itail", "tt"): 185.11966138, ("latch_x1_swing", "tt"): 315.179,
                                          ("latch_x1_swing", "ss"): 317.075}


def test_row_values_missing(tmp_path):
    with pytest.raises(CheckError, match="cannot read the measured values"):
        check.row_values(tmp_path)


@pytest.mark.parametrize("old, new", [
    ("315.179", "abc"),
    ("315.179", ""),
    (",315.179,mV,layout", ""),
    ("row,where,value", "row,where,figure"),
], ids=["not a number", "empty value", "short line", "no value column"])
def test_row_values_garbled(tmp_path, old, new):
    write_values(tmp_path, VALUES.replace(old, new))
    with pytest.raises(CheckError, match="garbled line"):
        check.row_values(tmp_path)


@pytest.mark.parametrize("text", ["nan", "inf"])
def test_row_values_not_finite(tmp_path, text):
    write_values(tmp_path, VALUES.replace("315.179", text))
    with pytest.raises(CheckError):
        check.row_values(tmp_path)


# bench figures

def bench_folder(tmp_path, case, bench, corner="tt"):
    signoff = tmp_path / "signoff"
    run_folder(case, signoff / "spec" / bench / corner)
    return signoff


@pytest.mark.parametrize("case, bench", [("latch_x1_tt", "latch_x1"), ("bias_tt", "bias")])
def test_bench_figures_good(tmp_path, case, bench):
    signoff = bench_folder(tmp_path, case, bench)
    table, run_folder = check.bench_figures(signoff, bench, "tt")
    print(", ".join(f"{name} {value:.4g}" for name, value in table.items()))
    assert list(table) == [name for name, _, _ in check.FIGURES[bench]]
    assert table["itail_ua"] == {"latch_x1": 190.2973, "bias": 185.11966138}[bench]
    assert run_folder == signoff / "spec" / bench / "tt"


@pytest.mark.parametrize("log, line, name", [
    ("run.log", "headroom_clock_v = 3.5982601302e-03\n", "headroom_clock_v"),
    ("run.log", "rload_ohm = 1.4917135000e+03\n", "rload_ohm"),
    ("post.log", "clk_q_rise_ps = 110.161\n", "clk_q_rise_ps"),
])
def test_bench_figures_missing_figure(tmp_path, log, line, name):
    signoff = bench_folder(tmp_path, "latch_x1_tt", "latch_x1")
    path = signoff / "spec" / "latch_x1" / "tt" / log
    text = path.read_text()
    assert line in text
    path.write_text(text.replace(line, ""))
    with pytest.raises(CheckError, match=f"latch_x1 at tt: the run printed no figure {name}"):
        check.bench_figures(signoff, "latch_x1", "tt")


def test_bench_figures_post_log_missing(tmp_path):
    signoff = bench_folder(tmp_path, "latch_x1_tt", "latch_x1")
    (signoff / "spec" / "latch_x1" / "tt" / "post.log").unlink()
    with pytest.raises(CheckError, match="no figure swing_mv"):
        check.bench_figures(signoff, "latch_x1", "tt")


def test_bench_figures_run_missing(tmp_path):
    signoff = bench_folder(tmp_path, "latch_x1_tt", "latch_x1")
    with pytest.raises(CheckError, match="no such run log"):
        check.bench_figures(signoff, "latch_x1", "ss")


# the run's commit and its changes

def test_git_state_leaves_doc_out(tmp_path, monkeypatch):
    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=jetsam", "-c", "user.email=jetsam@localhost", *arguments],
                       cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "sheet.md").write_text("measured\n")
    (tmp_path / "bench.sp").write_text("bench\n")
    git("add", "-A")
    git("commit", "-q", "-m", "start")
    monkeypatch.setattr(check, "ROOT", tmp_path)

    print("a clean tree, then a changed datasheet, then a changed bench")
    commit, changed = check.git_state()
    assert len(commit) == 7 and not changed
    (tmp_path / "doc" / "sheet.md").write_text("rewritten\n")
    assert check.git_state() == (commit, False)
    (tmp_path / "bench.sp").write_text("edited\n")
    assert check.git_state() == (commit, True)


# the latch's wiring against signoff's total and the matching rule

HAND_NETLIST = ROOT / "tests" / "cases" / "netcap" / "hand.spice"
HAND_RULES = {"pair": ["A:B"], "mismatch_max": ["A:B:50"], "coupling_max": ["A:B:1"]}
HAND_TOTAL_FF = 6.25


@pytest.mark.parametrize("signoff_total, verdict", [
    (HAND_TOTAL_FF, "PASS"),
    (HAND_TOTAL_FF * 1.001, "PASS"),
    (HAND_TOTAL_FF * 1.0012, "FAIL"),
    (HAND_TOTAL_FF / 1.0012, "FAIL"),
    (HAND_TOTAL_FF * 2, "FAIL"),
], ids=["equal", "at the bound", "just above", "just below", "doubled"])
def test_wiring_total_against_signoff(signoff_total, verdict):
    wiring = check.wiring_record(HAND_NETLIST, HAND_RULES, signoff_total)
    print(wiring["crosscheck"]["text"])
    assert wiring["total_fF"] == pytest.approx(HAND_TOTAL_FF, abs=1e-12)
    assert wiring["crosscheck"]["verdict"] == verdict
    assert bool(check.wiring_failures(wiring)) == (verdict == "FAIL")


def test_wiring_limits_fail_the_cell():
    rules = {"pair": ["A:B"], "mismatch_max": ["A:B:45"], "coupling_max": ["A:B:0.99"]}
    wiring = check.wiring_record(HAND_NETLIST, rules, HAND_TOTAL_FF)
    failures = check.wiring_failures(wiring)
    print(failures)
    assert [f.split(":")[0] for f in failures] == ["wiring mismatch A", "wiring coupling A"]


def test_wiring_without_signoff_figure_fails():
    with pytest.raises(CheckError, match="no wiring figure"):
        check.wiring_record(HAND_NETLIST, HAND_RULES, None)


def test_wiring_of_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read the netlist"):
        check.wiring_record(tmp_path / "absent.spice", HAND_RULES, HAND_TOTAL_FF)


# the stack budget

def budget_figures(**values):
    corner = {"latch_x1_div2.tail_v": 0.30, "latch_x1.clock_vds_v": 0.20, "latch_x1.switch_vgs_v": 0.53,
              "latch_x1.src_v": 0.54}
    corner.update({name.replace("__", "."): value for name, value in values.items()})
    return {"ss": corner, "tt": dict(corner)}


def statuses(budgets):
    return {b["figure"]: b["status"] for b in budgets}


@pytest.mark.parametrize("figure, value, status", [
    ("latch_x1_div2__tail_v", 0.27, "met"),
    ("latch_x1_div2__tail_v", 0.2699, "missed"),
    ("latch_x1__clock_vds_v", 0.15, "met"),
    ("latch_x1__clock_vds_v", 0.1499, "missed"),
    ("latch_x1__switch_vgs_v", 0.5099, "missed"),
    ("latch_x1__switch_vgs_v", 0.5501, "missed"),
    ("latch_x1__src_v", 0.57, "met"),
    ("latch_x1__src_v", 0.5701, "missed"),
])
def test_budget_bounds(figure, value, status):
    budgets = check.judge_budgets(budget_figures(**{figure: value}), set())
    print(f"{figure} = {value}: {statuses(budgets)[figure.replace('__', '.')]}")
    assert statuses(budgets)[figure.replace("__", ".")] == status
    assert sum(b["status"] == "missed" for b in budgets) == (status == "missed")


def test_budget_only_at_its_corner():
    figures = budget_figures()
    figures["tt"]["latch_x1_div2.tail_v"] = 0.1
    assert all(b["corner"] == "ss" for b in check.judge_budgets(figures, set()))
    assert set(statuses(check.judge_budgets(figures, set())).values()) == {"met"}


def test_budget_pending_is_marked():
    figures = budget_figures(latch_x1_div2__tail_v=0.2)
    budgets = check.judge_budgets(figures, {"brief:budget:latch-tail-node-ss"})
    tail = next(b for b in budgets if b["figure"] == "latch_x1_div2.tail_v")
    assert tail["status"] == "missed" and tail["pending"]


def test_budget_unmeasured_is_left_out():
    assert check.judge_budgets({"ss": {"bias.itail_ua": 184.0}}, set()) == []


def test_budget_not_a_number_fails():
    with pytest.raises(CheckError, match="not a number"):
        check.judge_budgets(budget_figures(latch_x1__src_v=math.nan), set())


# a window point that does not toggle prints no delay or duty cycle, and nothing else may go missing

def schmitt_folder(tmp_path, leave_out, stuck=()):
    folder = tmp_path / "signoff" / "spec" / "schm_cmos" / "tt"
    folder.mkdir(parents=True)
    lines = [f"{name} = {0.0 if name in stuck else 1.0}" for name, _, _ in check.FIGURES["schm_cmos"]
             if name not in leave_out]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "post.log").write_text("")
    return tmp_path / "signoff"


def test_bench_figures_window_point_without_delays(tmp_path):
    missing = {"win_pp300_delay_rise_ps", "win_pp300_delay_fall_ps", "win_pp300_duty_min", "win_pp300_duty_max"}
    table, _ = check.bench_figures(schmitt_folder(tmp_path, missing, {"win_pp300_toggles"}), "schm_cmos", "tt")
    print(f"{len(table)} figures, none of {sorted(missing)}")
    assert not missing & set(table) and table["win_pp300_toggles"] == 0.0


@pytest.mark.parametrize("name", ["win_pp300_toggles", "refin_toggles", "mos_terminal_max_v"])
def test_bench_figures_window_verdicts_are_needed(tmp_path, name):
    with pytest.raises(CheckError, match=f"no figure {name}"):
        check.bench_figures(schmitt_folder(tmp_path, {name}), "schm_cmos", "tt")


@pytest.mark.parametrize("name", ["win_pp300_delay_rise_ps", "win_duty_min"])
def test_bench_figures_toggling_window_needs_its_delays(tmp_path, name):
    # pp300 toggles here, and so do the others, so nothing of the window may go missing
    with pytest.raises(CheckError, match=f"no figure {name}"):
        check.bench_figures(schmitt_folder(tmp_path, {name}), "schm_cmos", "tt")


def test_bench_figures_duty_extremes_missing_only_when_no_point_toggles(tmp_path):
    toggles = {f"win_{point}_toggles" for point, _, _ in check.schmitt.WINDOW}
    table, _ = check.bench_figures(schmitt_folder(tmp_path, check.OPTIONAL_FIGURES, toggles), "schm_cmos", "tt")
    assert not check.OPTIONAL_FIGURES & set(table)
