"""Outside-CI corners tests"""

import json
import re
import shutil
from pathlib import Path

import pytest

from jetsam import corners

CASES = Path(__file__).resolve().parent / "cases" / "corners"
LIMITS = CASES / "limits.toml"
CORNERS = ("ff", "sf", "fs")
CLEAN = "gain_db=24.5, current_ua=201.3, noise_mv=1.2, spread_mv=12, offset_mv=2.9"


def fake_signoff(monkeypatch, case, returncode=0, lines=None):
    """Stand in for signoff sim: leave the case's values.csv and print one summary line a corner"""
    calls = []

    def simulate(bench, chosen, folder, config):
        calls.append((bench, tuple(chosen), Path(folder).name, config))
        if case:
            (folder / "spec").mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, folder / "spec" / "values.csv")
        printed = lines if lines is not None else [f"{bench} {corner}: {CLEAN}" for corner in chosen]
        return returncode, "\n".join(printed + ["Not a sign-off. Extracted netlists"]) + "\n"

    monkeypatch.setattr(corners, "simulate", simulate)
    return calls


def run(tmp_path, benches=("alpha",)):
    code = corners.main(["--bench", *benches, "--out", str(tmp_path / "corners"), "--limits", str(LIMITS)])
    record = json.loads((tmp_path / "corners" / "report.json").read_text())
    print(f"exit {code}: {record['misses']} {record['failures']}")
    return code, record


def entry(record, row, corner):
    found = [item for item in record["rows"] if item["row"] == row and item["corner"] == corner]
    assert len(found) == 1, f"{row} at {corner}: {len(found)} entries"
    return found[0]


def statuses(record):
    return {(item["row"], item["corner"]): item["status"] for item in record["rows"]}


# limits

def test_exactly_at_limits_passes(monkeypatch, tmp_path):
    calls = fake_signoff(monkeypatch, "met.csv")
    code, record = run(tmp_path)
    assert code == 0
    assert calls == [("alpha", CORNERS, "alpha", corners.CONFIG)]
    assert entry(record, "alpha_current", "ff")["value"] == 230
    assert entry(record, "alpha_current", "fs")["value"] == 170
    assert entry(record, "alpha_gain", "sf")["value"] == 20
    assert entry(record, "alpha_noise", "fs")["value"] == 5
    assert all(status in ("met", "stretch") for status in statuses(record).values())


def test_just_past_max_fails(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "past_max.csv", returncode=1)
    code, record = run(tmp_path)
    assert code == corners.MISSED
    assert [key for key, status in statuses(record).items() if status == "MISS"] == [("alpha_current", "sf")]
    assert record["failures"] == []


def test_just_past_min_fails(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "past_min.csv", returncode=1)
    code, record = run(tmp_path)
    assert code == corners.MISSED
    assert [key for key, status in statuses(record).items() if status == "MISS"] == [("alpha_gain", "fs")]


# rows that gate nothing or only at some corners

def test_stretch_row_gates_nothing(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "met.csv")
    code, record = run(tmp_path)
    assert code == 0
    spread = [entry(record, "alpha_spread", corner) for corner in CORNERS]
    assert [item["status"] for item in spread] == ["stretch"] * 3
    assert [item["value"] for item in spread] == [12, 8, None]


def test_corners_list_is_honoured(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "met.csv")
    code, record = run(tmp_path)
    assert code == 0
    assert [item["corner"] for item in record["rows"] if item["row"] == "alpha_offset_sf"] == ["sf"]
    assert not [item for item in record["rows"] if item["row"] == "alpha_leak_ss"]

    fake_signoff(monkeypatch, "offset_sf_missed.csv", returncode=1)
    code, record = run(tmp_path)
    assert code == corners.MISSED
    assert entry(record, "alpha_offset_sf", "sf")["status"] == "MISS"


def test_rows_of_benches_not_run_are_left_out(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "met.csv")
    code, record = run(tmp_path)
    assert code == 0
    assert not [item for item in record["rows"] if item["figure"].startswith("beta.")]


# several values under one name at one corner

@pytest.mark.parametrize("case", ["worst_last.csv", "worst_first.csv"])
def test_worst_value_is_picked(monkeypatch, tmp_path, case):
    fake_signoff(monkeypatch, case, returncode=1)
    code, record = run(tmp_path)
    assert code == corners.MISSED
    expected = {("alpha_current", "ff"): (231, "MISS", 2), ("alpha_current", "sf"): (168, "MISS", 3),
                ("alpha_gain", "fs"): (19.5, "MISS", 2), ("alpha_noise", "ff"): (4, "met", 2)}
    for (row, corner), (value, status, count) in expected.items():
        found = entry(record, row, corner)
        assert (found["value"], found["status"], found["count"]) == (value, status, count), (row, corner)
    assert sum(status == "MISS" for status in statuses(record).values()) == 3


# failures, never a pass or a skip

def test_missing_figure_fails(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "missing_figure.csv", returncode=1,
                 lines=[f"alpha {corner}: {CLEAN}" for corner in CORNERS]
                 + ["row alpha_noise, not measured: 1 of 3 runs gave no value: at sf, no line 'noise_mv = number' was printed"])
    code, record = run(tmp_path)
    assert code == corners.FAILED
    missing = entry(record, "alpha_noise", "sf")
    assert missing["status"] == "FAIL" and "noise_mv" in missing["reason"]
    assert any(failure.startswith("alpha_noise at sf:") for failure in record["failures"])


def test_missing_figure_without_signoff_reason_fails(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "missing_figure.csv", returncode=1)
    code, record = run(tmp_path)
    assert code == corners.FAILED
    missing = entry(record, "alpha_noise", "sf")
    assert (missing["status"], missing["reason"]) == ("FAIL", "noise_mv not printed")
    assert missing["detail"] == "values.csv holds no alpha_noise at sf"


def test_missing_file_fails(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, None)
    code, record = run(tmp_path)
    assert code == corners.FAILED
    assert any("values.csv" in failure and "cannot read" in failure for failure in record["failures"])
    binding = [item for item in record["rows"] if not item["stretch"]]
    assert binding and all(item["status"] == "FAIL" for item in binding)


def test_garbled_value_fails(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "garbled.csv")
    code, record = run(tmp_path)
    assert code == corners.FAILED
    garbled = entry(record, "alpha_current", "ff")
    assert garbled["status"] == "FAIL" and "2.3O" in garbled["reason"]


def test_failed_run_fails(monkeypatch, tmp_path):
    fault = "ngspice: doAnalyses: TRAN:  Timestep too small; see build/corners/alpha/spec/alpha/ff/run.log"
    calls = fake_signoff(monkeypatch, "met.csv", returncode=1,
                         lines=[f"alpha ff: {fault}", f"alpha sf: {CLEAN}", f"alpha fs: {CLEAN}"])
    code, record = run(tmp_path)
    assert code == corners.FAILED
    assert record["failures"] == [f"alpha at ff: {fault}"]
    assert [run["faults"] for run in record["benches"]["alpha"]] == [{"ff": fault}, {}]

    # the clean corners run again alone and keep their figures
    assert [call[1:3] for call in calls] == [(CORNERS, "alpha"), (("sf", "fs"), "alpha-sf-fs")]
    assert entry(record, "alpha_gain", "ff")["reason"] == "run failed"
    assert entry(record, "alpha_gain", "sf")["status"] == "met"
    assert entry(record, "alpha_current", "fs")["value"] == 170


def test_failed_signoff_sim_fails(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, None, returncode=2, lines=["there is no corner ff; there are tt, ss", "SIGNOFF ERROR"])
    code, record = run(tmp_path)
    assert code == corners.FAILED
    assert any("signoff sim exited 2" in failure and "no corner ff" in failure for failure in record["failures"])


def test_bench_without_rows_fails_on_a_failed_run(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "met.csv", returncode=1, lines=["gamma ff: ngspice: singular matrix", "gamma sf: x=1", "gamma fs: x=1"])
    code, record = run(tmp_path, benches=("gamma",))
    assert code == corners.FAILED
    assert record["rows"] == []
    assert record["failures"] == ["gamma at ff: ngspice: singular matrix"]


# the record

def test_run_name(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, "met.csv")
    _, record = run(tmp_path)
    assert re.fullmatch(r"corners-\d{8}-([0-9a-f]{7,}|unknown)(-dirty)?", record["run"])
    assert record["corners"] == list(CORNERS)
