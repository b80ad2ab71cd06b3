"""Outside-CI corners ff, sf and fs"""

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jetsam.check import git_state, limit_text

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/corners.toml"
LIMITS = "signoff/jetsam.limits.toml"
CORNERS = ("ff", "sf", "fs")
BENCHES = ("schm_bicmos", "schm_cmos", "s2d", "buf_x1", "cml2cmos", "chain", "latch_x1", "latch_x1_div2", "bias")
WORKERS = 2

# exit codes
MISSED = 1
FAILED = 2

# what signoff sim prints for each run and for each row it could not measure
SUMMARY = re.compile(r"[\w.+-]+=\S+(, [\w.+-]+=\S+)*( and \d+ more)?")
UNMEASURED = re.compile(r"^row (\S+), not measured: (.*)$")


class CornersError(RuntimeError):
    pass


def say(text):
    print(f"jetsam.corners: {text}", flush=True)


# the specification's rows

def load_rows(path, benches):
    """The [[spec]] rows whose figure belongs to one of these benches"""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornersError(f"{path}: cannot read the limits ({error})") from None
    rows = []
    for row in limits.get("spec", []):
        if row.get("figure", "").rpartition(".")[0] not in benches:
            continue
        for key in ("min", "max"):
            if key in row and not isinstance(row[key], (int, float)):
                raise CornersError(f"{path}: row {row['name']} has {key} = {row[key]!r}, not a number")
        rows.append(row)
    return rows


def applies(row, corner):
    return not row.get("corners") or corner in row["corners"]


def margin(row, value):
    """Distance inside the row's limits, negative when outside"""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides, default=0.0)


# signoff sim and its output

def simulate(bench, corners, folder, config):
    """Run one bench at the corners through signoff sim: (exit code, what it printed)"""
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--out", str(folder), "-j", "1"]
    say(f"{bench}: {' '.join(command)}")
    try:
        done = subprocess.run(command, cwd=ROOT, text=True, capture_output=True)
    except OSError as error:
        return None, f"cannot start signoff ({error.strerror})"
    return done.returncode, done.stdout + done.stderr


def run_faults(bench, corners, returncode, output):
    """Why runs of this bench gave nothing, by corner, from signoff sim's exit code and summary lines"""
    if returncode is None:
        return {corner: output for corner in corners}
    if returncode not in (0, 1):
        last = " / ".join(line.strip() for line in output.strip().splitlines()[-3:]) or "nothing printed"
        return {corner: f"signoff sim exited {returncode}: {last}" for corner in corners}
    faults = {}
    seen = set()
    for line in output.splitlines():
        match = re.match(rf"^{re.escape(bench)} ([^\s:]+)[^:]*: (.*)$", line)
        if not match or match[1] not in corners:
            continue
        seen.add(match[1])
        if not SUMMARY.fullmatch(match[2].strip()):
            faults[match[1]] = match[2].strip()
    for corner in corners:
        if corner not in seen:
            faults.setdefault(corner, "signoff sim printed no run at this corner")
    return faults


def unmeasured_reasons(output):
    reasons = {}
    for line in output.splitlines():
        match = UNMEASURED.match(line.strip())
        if match:
            reasons[match[1]] = match[2]
    return reasons


def read_values(path):
    """{(row, corner): [(value, where, text)]} from values.csv, with None as the value of a text that is not a number"""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            lines = list(reader)
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise CornersError(f"{path}: cannot read the values ({getattr(error, 'strerror', None) or error})") from None
    if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
        raise CornersError(f"{path}: no row, where and value columns")
    values = {}
    for line in lines:
        if None in line or not line.get("row") or not line.get("where"):
            raise CornersError(f"{path}: garbled line {line}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        corner = line["where"].split()[0]
        values.setdefault((line["row"], corner), []).append((value, line["where"], line["value"]))
    return values


# run one bench

def sim_and_read(bench, corners, folder, config):
    """One signoff sim of a bench: its exit code, output, run faults, values and the reasons it gives for rows"""
    begin = time.monotonic()
    returncode, output = simulate(bench, corners, folder, config)
    seconds = time.monotonic() - begin
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(output)
    say(f"{bench}: signoff sim at {','.join(corners)} exited {returncode} after {seconds:.0f} s")
    for line in output.strip().splitlines():
        print(f"    {bench} | {line}", flush=True)
    faults = run_faults(bench, corners, returncode, output)
    result = {"corners": list(corners), "exit": returncode, "seconds": round(seconds, 1), "folder": str(folder),
              "faults": faults, "values": None, "error": "", "reasons": unmeasured_reasons(output)}
    try:
        result["values"] = read_values(folder / "spec" / "values.csv")
    except CornersError as error:
        result["error"] = str(error)
    return result


def run_bench(bench, corners, out, config):
    """Both signoff sims of a bench: at every corner, and again at the clean corners after a failed run"""
    runs = [sim_and_read(bench, corners, out / bench, config)]
    clean = [corner for corner in corners if corner not in runs[0]["faults"]]

    # Run the clean corners again alone, because signoff drops a row's values at every corner when one run fails.
    if runs[0]["faults"] and clean and runs[0]["exit"] in (0, 1):
        say(f"{bench}: the run at {', '.join(runs[0]['faults'])} failed, so {', '.join(clean)} run again alone")
        runs.append(sim_and_read(bench, clean, out / f"{bench}-{'-'.join(clean)}", config))
    return runs


# judge one bench's rows

def judge_bench(bench, rows, corners, runs):
    """One entry for each of the bench's rows at each corner where it applies"""
    entries = []
    for row in rows:
        if row["figure"].rpartition(".")[0] != bench:
            continue
        quantity = row["figure"].rpartition(".")[2]
        for corner in corners:
            if not applies(row, corner):
                continue
            run = [one for one in runs if corner in one["corners"]][-1]
            entry = {"row": row["name"], "figure": row["figure"], "corner": corner, "limit": limit_text(row),
                     "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                     "stretch": bool(row.get("stretch")), "value": None, "where": None, "count": 0,
                     "reason": "", "detail": "", "run": run["folder"]}
            found = (run["values"] or {}).get((row["name"], corner), [])
            garbled = [text for value, _, text in found if value is None]
            numbers = [(value, where) for value, where, _ in found if value is not None]

            # pick the worst of every value printed at this corner
            if numbers:
                value, where = min(numbers, key=lambda pair: margin(row, pair[0]))
                entry.update(value=value, where=where, count=len(numbers))

            if entry["stretch"]:
                entry["status"] = "stretch"
            elif corner in run["faults"]:
                entry.update(status="FAIL", reason="run failed", detail=run["faults"][corner])
            elif run["values"] is None:
                entry.update(status="FAIL", reason="values.csv unreadable", detail=run["error"])
            elif garbled:
                entry.update(status="FAIL", reason=f"value {garbled[0]!r} is not a number",
                             detail=f"values.csv holds {garbled[0]!r} for {row['name']} at {corner}")
            elif not numbers:
                entry.update(status="FAIL", reason=f"{quantity} not printed",
                             detail=run["reasons"].get(row["name"], f"values.csv holds no {row['name']} at {corner}"))
            else:
                entry["status"] = "met" if margin(row, entry["value"]) >= 0 else "MISS"
            entries.append(entry)
    return entries


def skipped_rows(rows, corners):
    return [row for row in rows if not any(applies(row, corner) for corner in corners)]


# table and record

def print_table(run_name, entries):
    header = ("Row", "Figure", "Corner", "Value", "Limit", "Status")
    lines = []
    for entry in entries:
        value = "" if entry["value"] is None else f"{entry['value']:.5g} {entry['unit']}".strip()
        if entry["count"] > 1:
            value += f" (worst of {entry['count']})"
        status = entry["status"] + (f" ({entry['reason']})" if entry["reason"] else "")
        lines.append((entry["row"], entry["figure"], entry["corner"], value, entry["limit"], status))
    widths = [max(len(line[i]) for line in [header, *lines]) for i in range(len(header) - 1)]
    print(f"\nCorners run {run_name}\n")
    for line in [header, *lines]:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)) + "  " + line[-1])
    print(flush=True)


def run_name_now():
    commit, dirty = git_state()
    return f"corners-{datetime.date.today():%Y%m%d}-{commit}{'-dirty' if dirty else ''}"


def corners_run(benches, corners, out, config=CONFIG, limits=LIMITS):
    """Run the benches, judge the rows, print the table and write the record; returns the exit code"""
    begin = time.monotonic()
    run_name = run_name_now()
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.json").unlink(missing_ok=True)
    say(f"run {run_name}: {', '.join(benches)} at {', '.join(corners)}")
    rows = load_rows(ROOT / limits, benches)

    # run the benches, two at a time
    with ThreadPoolExecutor(WORKERS) as pool:
        finished = dict(zip(benches, pool.map(lambda bench: run_bench(bench, corners, out, config), benches)))

    # judge each bench's rows and gather what failed
    entries, failures = [], []
    for bench, runs in finished.items():
        entries += judge_bench(bench, rows, corners, runs)
        for run in runs:
            if run["error"] and not run["faults"]:
                failures.append(f"{bench}: {run['error']}")
            failures += [f"{bench} at {corner}: {fault}" for corner, fault in run["faults"].items()]
    for entry in entries:
        if entry["status"] == "FAIL" and entry["reason"] != "run failed":
            failures.append(f"{entry['row']} at {entry['corner']}: {entry['reason']} ({entry['detail']})")
    misses = [f"{entry['row']} at {entry['corner']}: {entry['value']:.5g} {entry['unit']} against {entry['limit']}"
              for entry in entries if entry["status"] == "MISS"]
    failures = list(dict.fromkeys(failures))
    code = FAILED if failures else MISSED if misses else 0
    seconds = time.monotonic() - begin

    # print the table and write the record
    print_table(run_name, entries)
    for row in skipped_rows(rows, corners):
        say(f"row {row['name']} applies only at {', '.join(row['corners'])}, so it is not judged here")
    for miss in misses:
        say(f"MISS {miss}")
    for failure in failures:
        say(f"FAIL {failure}")
    runs = {bench: [{key: value for key, value in run.items() if key != "values"} for run in bench_runs]
            for bench, bench_runs in finished.items()}
    record = {"run": run_name, "corners": list(corners), "benches": runs, "config": str(config),
              "limits": str(limits), "seconds": round(seconds, 1), "rows": entries, "misses": misses,
              "failures": failures, "exit": code}
    (out / "report.json").write_text(json.dumps(record, indent=2) + "\n")
    verdict = "FAIL" if failures else "MISS" if misses else "PASS"
    say(f"{verdict}: {len(entries)} entries, {len(misses)} missed, {len(failures)} failed, in {seconds:.0f} s")
    say(f"record written to {out / 'report.json'}")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetsam.corners",
                                     description="Run the Schmitt and chain-cell benches at the outside-CI corners")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, default ff,sf,fs")
    parser.add_argument("--bench", nargs="+", default=list(BENCHES), help="benches, default every Schmitt and chain-cell bench")
    parser.add_argument("--out", default="build/corners", help="run folder, default build/corners")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration, default {CONFIG}")
    parser.add_argument("--limits", default=LIMITS, help=f"specification, default {LIMITS}")
    args = parser.parse_args(argv)

    corners = [corner for corner in args.corner.split(",") if corner]
    benches = list(dict.fromkeys(bench for words in args.bench for bench in words.split(",") if bench))
    if not corners or not benches:
        say("error: no corner or no bench to run")
        return FAILED
    out = Path(args.out)
    if not out.is_absolute():
        out = ROOT / out
    try:
        return corners_run(benches, corners, out, args.config, args.limits)
    except CornersError as error:
        say(f"error: {error}")
        return FAILED


if __name__ == "__main__":
    sys.exit(main())
