"""Build, sign off and measure one cell"""

import argparse
import csv
import datetime
import hashlib
import importlib.util
import json
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from jetsam import crosscheck, measure, netcap, schmitt
from jetsam.cells import CELLS
from jetsam.pcells import describe

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/jetsam.toml"
LIMITS = "signoff/jetsam.limits.toml"
PENDING = "signoff/pending"
CORNERS = ("tt", "ss")
CELL_CHECKS = ("drc", "lvs", "pex", "lef", "original", "logic")
TOOLS = ("signoff", "ngspice")
PARAMETERS = ("itail", "rload", "w", "rfilter", "rcm", "wp", "nx")

# exit codes: the cell misses a check, row or cross-check; bad usage; a step could not run
CELL_FAILED = 1
USAGE = 2
STEP_FAILED = 3

# figures that both Schmitt benches print
SCHMITT_FIGURES = [
    ("vt_rise_v", "rising threshold, slow triangle (Y crosses VDD/2)", "V"),
    ("vt_fall_v", "falling threshold, slow triangle", "V"),
    ("hyst_tri_mv", "hysteresis, slow triangle", "mV"),
    ("vt_offset_max_mv", "larger of VT+ - VDD/2 and VDD/2 - VT-", "mV"),
    ("hyst_sine_mv", "hysteresis, 1 MHz sine from 0 to VDD into 0.5 pF", "mV"),
    ("vt_plus_hand_v", "rising threshold by equation 6.1 with the kit's VTn (not judged)", "V"),
    ("vt_minus_hand_v", "falling threshold by equation 6.2 with the kit's VTp (not judged)", "V"),
    ("delay_blk_ps", "A to Y into the block load, slower edge", "ps"),
    ("delay_blk_rise_ps", "A to Y into the block load, Y rising", "ps"),
    ("delay_blk_fall_ps", "A to Y into the block load, Y falling", "ps"),
    ("delay_ps", "A to Y into 0.5 pF, slower edge", "ps"),
    ("delay_rise_ps", "A to Y into 0.5 pF, Y rising", "ps"),
    ("delay_fall_ps", "A to Y into 0.5 pF, Y falling", "ps"),
    ("delay_cmax_rise_ps", "A to Y into the max_capacitance, Y rising", "ps"),
    ("delay_cmax_fall_ps", "A to Y into the max_capacitance, Y falling", "ps"),
    ("supply_blk_ua", "supply current, REFIN at 156.25 MHz into the block load", "uA"),
    ("supply_ua", "supply current, REFIN at 156.25 MHz into 0.5 pF", "uA"),
    ("supply_cmax_ua", "supply current, REFIN at 156.25 MHz into the max_capacitance", "uA"),
    ("refin_toggles", "Y toggles once per period at every point of REFIN's window at 625 MHz (1 = yes)", ""),
    ("win_duty_min", "least duty cycle of Y over REFIN's window at 625 MHz", ""),
    ("win_duty_max", "greatest duty cycle of Y over REFIN's window at 625 MHz", ""),
    ("mos_terminal_max_v", "largest voltage between two terminals of any MOS device, 30 ps input edges", "V"),
    ("high_v", "output high level, A at VDD", "V"),
    ("low_v", "output low level, A at VSS", "V"),
    ("idd_high_ua", "DC supply current, output high", "uA"),
    ("idd_low_ua", "DC supply current, output low", "uA"),
]

# REFIN's window at 625 MHz, point by point; a point that does not toggle has no delay or duty cycle
WINDOW_WORDS = {"nom": "400 mV about VDD/2", "pp300": "300 mV about VDD/2", "pp800": "800 mV about VDD/2",
                "low": "400 mV about VDD/2 - 50 mV", "high": "400 mV about VDD/2 + 50 mV"}
WINDOW_FIGURES = [
    figure for name, _, _ in schmitt.WINDOW for figure in (
        (f"win_{name}_toggles", f"REFIN {WINDOW_WORDS[name]}: Y toggles once per period (1 = yes)", ""),
        (f"win_{name}_delay_rise_ps", f"REFIN {WINDOW_WORDS[name]}: REFIN to Y, Y rising", "ps"),
        (f"win_{name}_delay_fall_ps", f"REFIN {WINDOW_WORDS[name]}: REFIN to Y, Y falling", "ps"),
        (f"win_{name}_duty_min", f"REFIN {WINDOW_WORDS[name]}: least duty cycle of Y", ""),
        (f"win_{name}_duty_max", f"REFIN {WINDOW_WORDS[name]}: greatest duty cycle of Y", ""))]
OPTIONAL_FIGURES = {name for name, _, _ in WINDOW_FIGURES if not name.endswith("_toggles")} | {"win_duty_min",
                                                                                               "win_duty_max"}


def stuck_points(figures, name):
    """Whether an optional window figure may be missing: its point, or for the duty extremes every point, printed
    that it does not toggle"""
    points = [point for point, _, _ in schmitt.WINDOW]
    if name.startswith("win_") and name.split("_")[1] in points:
        points = [name.split("_")[1]]
    try:
        return all(crosscheck.figure(figures, f"win_{point}_toggles") == 0 for point in points)
    except crosscheck.CrossCheckError:
        return False
SCHMITT_FIGURES += WINDOW_FIGURES

# figures of each bench that the table shows: name, meaning, unit
FIGURES = {
    "bias": [
        ("itail_ua", "tail current of one x1 tail device held at 0.30 V", "uA"),
        ("vbn_v", "VBN", "V"),
    ],
    "latch_x1": [
        ("swing_mv", "swing, half the peak-to-peak of V(Q) - V(QN) per output half-period", "mV"),
        ("swing_settled_mv", "swing, settled high less settled low at the end of the transparent phase", "mV"),
        ("itail_ua", "tail current, mean over six clock cycles", "uA"),
        ("supply_ua", "supply current, mean over six clock cycles", "uA"),
        ("clk_q_ps", "clock to output, slower edge", "ps"),
        ("clk_q_rise_ps", "clock to output, Q rising", "ps"),
        ("clk_q_fall_ps", "clock to output, Q falling", "ps"),
        ("q_high_v", "output high level", "V"),
        ("q_low_v", "output low level", "V"),
        ("tail_v", "tail node, mean", "V"),
        ("tail_min_v", "tail node, least", "V"),
        ("src_v", "data-pair source, transparent", "V"),
        ("clock_vds_v", "clock pair drain-source voltage, least", "V"),
        ("switch_vgs_v", "data pair gate-source voltage, transparent", "V"),
        ("headroom_v", "stack headroom, least VDS - VDSsat", "V"),
        ("headroom_tail_v", "stack headroom of the tail device", "V"),
        ("headroom_clock_v", "stack headroom of the clock pair", "V"),
        ("headroom_switch_v", "stack headroom of the data and hold pairs", "V"),
        ("rload_ohm", "load resistance at 200 uA", "ohm"),
    ],
    "latch_x1_div2": [
        ("divides_1g", "divides by two at a 1 GHz clock (1 = divides)", ""),
        ("divides_top", "divides by two at the top rate (1 = divides)", ""),
        ("top_ghz", "top rate, clock", "GHz"),
        ("swing_mv", "slave swing at 1 GHz, half the peak-to-peak of V(Q) - V(QN) per output half-period", "mV"),
        ("swing_top_mv", "slave swing at the top rate", "mV"),
        ("clk_q_ps", "clock to slave output at 1 GHz, slower edge", "ps"),
        ("tail_v", "tail node, mean over whole cycles, the lower latch", "V"),
        ("tail_settled_v", "tail node at the end of each clock half-period, least", "V"),
        ("tail_min_v", "tail node, least", "V"),
        ("itail_ua", "tail current, mean, the lower latch", "uA"),
        ("supply_ua", "supply current of both latches, mean", "uA"),
    ],
    "s2d": [
        ("skew_ps", "skew between the 50% crossings of Y and YN, larger edge", "ps"),
        ("skew_rise_ps", "skew, rising input", "ps"),
        ("skew_fall_ps", "skew, falling input", "ps"),
        ("delay_ps", "A to Y or YN, slowest edge", "ps"),
        ("delay_y_rise_ps", "A to Y, Y rising", "ps"),
        ("delay_y_fall_ps", "A to Y, Y falling", "ps"),
        ("delay_yn_rise_ps", "A to YN, YN rising", "ps"),
        ("delay_yn_fall_ps", "A to YN, YN falling", "ps"),
        ("supply_ua", "supply current at 1 GHz", "uA"),
        ("kit_skew_ps", "sg13g2_buf_2 and sg13g2_inv_2 on the same load, skew", "ps"),
        ("kit_delay_ps", "sg13g2_buf_2 on the same load, slower edge", "ps"),
        ("kit_supply_ua", "sg13g2_buf_2 and sg13g2_inv_2, supply current at 1 GHz", "uA"),
        ("mos_terminal_max_v", "largest voltage between two terminals of any MOS device, 30 ps input edges", "V"),
    ],
    "buf_x1": [
        ("swing_mv", "swing, half the peak-to-peak of V(Y) - V(YN) per output half-period", "mV"),
        ("swing_settled_mv", "swing, settled high less settled low", "mV"),
        ("itail_ua", "tail current, mean over six cycles", "uA"),
        ("supply_ua", "supply current, mean over six cycles", "uA"),
        ("delay_ps", "input to output, differential crossings, slower edge", "ps"),
        ("delay_rise_ps", "input to output, Y rising", "ps"),
        ("delay_fall_ps", "input to output, Y falling", "ps"),
        ("high_v", "output high level (clock high)", "V"),
        ("low_v", "output low level (clock low)", "V"),
        ("cm_v", "output common mode", "V"),
        ("rcm_ohm", "common-mode resistance at 200 uA", "ohm"),
        ("rload_ohm", "load resistance at 200 uA", "ohm"),
        ("kit_delay_ps", "sg13g2_buf_2 on the same load from a full-swing input, slower edge", "ps"),
        ("kit_supply_ua", "sg13g2_buf_2 and sg13g2_inv_2, supply current at 1 GHz", "uA"),
        ("mos_terminal_max_v", "largest voltage between two terminals of any MOS device, full-swing input in 30 ps", "V"),
    ],
    "cml2cmos": [
        ("vol_pct", "output low level at 1 GHz, 200 mV input swing", "% of VDD"),
        ("voh_pct", "output high level at 1 GHz, 200 mV input swing", "% of VDD"),
        ("delay_ps", "differential input crossing to Y at VDD/2, slower edge", "ps"),
        ("delay_rise_ps", "input to Y, Y rising", "ps"),
        ("delay_fall_ps", "input to Y, Y falling", "ps"),
        ("supply_ua", "supply current at 1 GHz", "uA"),
        ("vol_dc_pct", "output low level, DC sweep to -200 mV", "% of VDD"),
        ("voh_dc_pct", "output high level, DC sweep to +200 mV", "% of VDD"),
        ("offset_mv", "differential input at which Y crosses VDD/2, DC sweep", "mV"),
        ("kit_delay_ps", "sg13g2_buf_1 on the same load from a full-swing input, slower edge", "ps"),
        ("kit_supply_ua", "sg13g2_buf_1, supply current at 1 GHz", "uA"),
        ("mos_terminal_max_v", "largest voltage between two terminals of any MOS device, data-level input", "V"),
    ],
    "schm_bicmos": SCHMITT_FIGURES + [
        ("vce_max_v", "largest npn13G2 collector-emitter voltage, every transient", "V"),
        ("veb_rev_max_v", "largest npn13G2 reverse emitter-base voltage, every transient", "V"),
        ("node_max_v", "largest voltage on Y, B1 or B2, every transient", "V"),
        ("ic_max_ma", "largest npn13G2 collector current per emitter, every transient", "mA"),
        ("ic_edge_blk_ma", "largest npn13G2 collector current per emitter, edges into the block load", "mA"),
        ("ic_edge05_ma", "largest npn13G2 collector current per emitter, edges into 0.5 pF", "mA"),
        ("ic_edge_cmax_ma", "largest npn13G2 collector current per emitter, edges into the max_capacitance", "mA"),
    ],
    "schm_cmos": SCHMITT_FIGURES,
    "chain": [
        ("divides", "divides by two at 1 GHz (1 = divides)", ""),
        ("swing_mv", "divider swing, half the peak-to-peak of V(Q) - V(QN) per output half-period", "mV"),
        ("clock_swing_mv", "buffer swing into the divider's clocks", "mV"),
        ("clock_high_v", "clock high level", "V"),
        ("clock_low_v", "clock low level", "V"),
        ("tail_v", "latch tail node, mean, the lower latch", "V"),
        ("tail_min_v", "latch tail node, least", "V"),
        ("itail_ua", "latch tail current, mean, the lower latch", "uA"),
        ("supply_ua", "supply current of jd_s2d, the buffer and the divider", "uA"),
    ],
}

# benches whose slow triangle gives the transfer curve of the datasheet
TRANSFER_BENCHES = ("schm_bicmos", "schm_cmos")

# netcap's sum of every capacitor against signoff's own wiring figure for the same netlist
WIRING_AGREEMENT = 0.001

# the architecture's stack budget at the slow corner: figure, corner, least, most, pending key, meaning
BUDGETS = [
    ("latch_x1_div2.tail_v", "ss", 0.27, None, "brief:budget:latch-tail-node-ss",
     "mean tail node in a two-latch divider"),
    ("latch_x1.clock_vds_v", "ss", 0.15, None, "brief:budget:latch-stack-ss",
     "least clock pair drain-source voltage"),
    ("latch_x1.switch_vgs_v", "ss", 0.51, 0.55, "brief:budget:latch-stack-ss",
     "data pair gate-source voltage while transparent"),
    ("latch_x1.src_v", "ss", 0.51, 0.57, "brief:budget:latch-stack-ss", "data-pair source while transparent"),
    ("latch_x1.headroom_v", "ss", 0.0, None, "brief:budget:latch-stack-ss",
     "stack headroom (least VDS - VDSsat of the stack)"),
    ("chain.divides", "tt", 1, None, "brief:case:chain-divides", "the buffer-clocked divider divides at 1 GHz"),
    ("chain.divides", "ss", 1, None, "brief:case:chain-divides", "the buffer-clocked divider divides at 1 GHz"),
    ("chain.tail_v", "ss", 0.27, None, "brief:budget:buffer-clock-tail-ss",
     "mean latch tail node with the clock from jd_cml_buf_x1"),
]


# sources that decide a cell's measured figures, besides its own generator and schematic
SHARED_SOURCES = ("jetsam/pcells/draw.py", "jetsam/template.py", "jetsam/measure.py",
                  "jetsam/pcells/jd_bias.py", "schematics/jd_bias.sch")


# modules that a cell's generator or bench draws on beyond its own files
IMPORTED_SOURCES = {
    "jd_schm_cmos": ("jetsam/pcells/jd_cml_latch.py", "jetsam/pcells/jd_s2d.py", "jetsam/schmitt.py"),
    "jd_schm_bicmos": ("jetsam/pcells/jd_cml_latch.py", "jetsam/pcells/jd_s2d.py", "jetsam/pcells/jd_schm_cmos.py",
                       "jetsam/pcells/npn.py", "jetsam/schmitt.py"),
}


class CheckError(RuntimeError):
    pass


def say(text):
    print(f"jetsam.check: {text}", flush=True)


def run(command, what):
    say(f"{what}: {' '.join(str(part) for part in command)}")
    try:
        done = subprocess.run([str(part) for part in command], cwd=ROOT, text=True, capture_output=True)
    except OSError as error:
        raise CheckError(f"{what}: cannot start {command[0]} ({error.strerror})") from None
    for line in (done.stdout + done.stderr).splitlines():
        print(f"    {line}", flush=True)
    return done


# tools, names and parameters

def find_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if importlib.util.find_spec("klayout") is None:
        missing.append("the klayout Python module")
    if missing:
        raise CheckError(f"missing tool: {', '.join(missing)}")


def parameter_tag(params):
    return "-".join(f"{key}{params[key]}" for key in sorted(params))


def run_tag(cell, params):
    """The cell's name, with its parameters when they are not the library's"""
    return cell if library_params(cell, params) else f"{cell}-{parameter_tag(params)}"


def library_params(cell, params):
    defaults = CELLS[cell].defaults
    return all(key in defaults and params[key] == defaults[key] for key in params)


def git_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, text=True,
                                capture_output=True).stdout.strip()
        # Leave doc/ out, because writing the datasheets and their records changes nothing measured.
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                                 cwd=ROOT, text=True, capture_output=True).stdout.strip()
    except OSError:
        return "unknown", False
    return commit or "unknown", bool(changes)


def sources(cell):
    """Digests of the files that decide the cell's figures"""
    entry = CELLS[cell]
    paths = [Path(entry.generator.__file__).relative_to(ROOT).as_posix(), f"schematics/{cell}.sch"]
    paths += [f"benches/{bench}.sp" for bench in entry.benches] + list(SHARED_SOURCES)
    paths += list(IMPORTED_SOURCES.get(cell, ()))
    return {path: hashlib.sha256((ROOT / path).read_bytes()).hexdigest() for path in sorted(set(paths))}


# the specification's rows that a cell's benches measure

def spec_rows(benches):
    with open(ROOT / LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    rows = []
    for row in limits.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench in benches:
            rows.append(row)
    return rows


def pending_keys():
    keys = set()
    for line in (ROOT / PENDING).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "stretch"


def judge(row, value):
    """met, missed, stretch or not measured, for one row's value at one corner"""
    if row.get("stretch"):
        return "stretch"
    if value is None or not math.isfinite(value):
        return "not measured"
    if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
        return "missed"
    return "met"


# read the signoff run

def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"{path}: cannot read the report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CheckError(f"{path}: the report has no checks")
    return report


def cell_items(report, cell, checks):
    items = []
    for check in checks:
        if check not in report["checks"]:
            raise CheckError(f"the report has no {check} check")
        mine = [item for item in report["checks"][check].get("items", [])
                if item.get("name") == cell or str(item.get("name", "")).startswith(cell + "/")]
        if not mine and check != "logic":
            raise CheckError(f"the report's {check} check has no item for {cell}")
        items.extend((check, item) for item in mine)
    return items


def row_values(folder):
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CheckError(f"{path}: cannot read the measured values ({error.strerror})") from None
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{path}: garbled line {row}") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}: {row['row']} at {row['where']} is {row['value']}, not a finite number")
        values[(row["row"], row["where"])] = value
    return values


def bench_figures(folder, bench, corner):
    run_folder = folder / "spec" / bench / corner
    try:
        figures = crosscheck.read_figures(run_folder)
    except crosscheck.CrossCheckError as error:
        raise CheckError(str(error)) from None
    table = {}
    for name, _, _ in FIGURES[bench]:
        if name in OPTIONAL_FIGURES and name not in figures and stuck_points(figures, name):
            continue
        try:
            table[name] = crosscheck.figure(figures, name)
        except crosscheck.CrossCheckError as error:
            raise CheckError(f"{bench} at {corner}: {error}") from None
    return table, run_folder


# wiring and budget

def wiring_record(netlist, rules, signoff_total):
    """The netcap report of an extracted netlist, with its total cross-checked against signoff's pex figure"""
    try:
        wiring = netcap.report(netlist, rules)
    except netcap.NetcapError as error:
        raise CheckError(f"wiring: {error}") from None
    if signoff_total is None:
        raise CheckError("the report has no wiring figure for the cell")
    verdict, text = crosscheck.agree("wiring capacitance, netcap's sum against signoff's pex figure",
                                     signoff_total, wiring["total_fF"], WIRING_AGREEMENT)
    wiring["crosscheck"] = {"verdict": verdict, "text": text}
    return wiring


def wiring_failures(wiring):
    failures = []
    if wiring["crosscheck"]["verdict"] != "PASS":
        failures.append(f"cross-check: {wiring['crosscheck']['text']}")
    for limit in wiring["limits"]:
        if limit["verdict"] != "PASS":
            failures.append(f"wiring {limit['kind']} {limit['pair']}: {limit['value']:.4g} against at most {limit['limit']:g}")
    return failures


def judge_budgets(figures, pending):
    """Each budget that the figures measure: met or missed, and whether signoff/pending holds it"""
    budgets = []
    for figure_name, corner, least, most, key, meaning in BUDGETS:
        value = figures.get(corner, {}).get(figure_name)
        if value is None:
            continue
        if not math.isfinite(value):
            raise CheckError(f"budget {figure_name} at {corner}: {value} is not a number")
        met = (least is None or value >= least) and (most is None or value <= most)
        budgets.append({"figure": figure_name, "corner": corner, "value": value, "least": least, "most": most,
                        "meaning": meaning, "status": "met" if met else "missed", "pending": key in pending})
    return budgets


# the whole check

def check(cell, params, build_dir, out, corners=CORNERS):
    if cell not in CELLS:
        raise KeyError(cell)
    entry = CELLS[cell]
    library = library_params(cell, params)
    commit, changed = git_state()
    run_name = f"check-{run_tag(cell, params)}-{datetime.date.today():%Y%m%d}-{commit}{'+changes' if changed else ''}"
    say(f"{cell}: run {run_name}")
    find_tools()
    (out / "record.json").unlink(missing_ok=True)
    failures = []

    # build every library cell, this one with its parameters
    for name in CELLS:
        command = [sys.executable, "-m", "jetsam.cell", name, "--build", build_dir]
        if name == cell:
            for key, value in params.items():
                command += [f"--{key}", value]
        if run(command, f"build {name}").returncode != 0:
            raise CheckError(f"building {name} failed")

    # build the refdiv slice too, since signoff's configuration lists it and its committed LEF
    if run([sys.executable, "-m", "jetsam.block", "refdiv", "--views-only", "--build", build_dir],
           "build the refdiv slice").returncode != 0:
        raise CheckError("building the refdiv slice failed")

    # extract, then the checks that judge the cell and the benches at each corner
    variables = ["-D", f"build={build_dir}"]
    extracted = out / "extracted"
    if run(["signoff", "extract", CONFIG, cell, *variables, "--out", out / "extract", "--to", extracted],
           "extract").returncode != 0:
        raise CheckError(f"signoff extract failed for {cell}")
    checks = list(CELL_CHECKS) + ["spec"] + (["rebuilt"] if library else [])
    done = run(["signoff", "run", CONFIG, *variables, "--out", out / "signoff", "--only", ",".join(checks)],
               "signoff")
    if done.returncode not in (0, 1):
        raise CheckError(f"signoff run ended with exit code {done.returncode}")
    report = read_report(out / "signoff")

    # the cell's own items
    results = []
    for check_name, item in cell_items(report, cell, CELL_CHECKS):
        results.append({"check": check_name, "name": item["name"], "status": item.get("status"),
                        "text": item.get("text", "")})
        if item.get("status") not in ("pass", "n/a"):
            failures.append(f"{check_name} {item['name']}: {item.get('text', '')}")

    # the committed views against the ones just built
    if library:
        rebuilt = report["checks"].get("rebuilt")
        if rebuilt is None:
            raise CheckError("the report has no rebuilt check")
        mine = [item for item in rebuilt.get("items", []) if cell in str(item.get("name", ""))]
        if not mine:
            failures.append(f"rebuilt: signoff's report has no item for {cell}'s committed views")
        for item in mine:
            results.append({"check": "rebuilt", "name": item["name"], "status": item.get("status"),
                            "text": item.get("text", "")})
            if item.get("status") != "pass":
                failures.append(f"rebuilt {item['name']}: {item.get('text', '')}")

    # rows and figures of the cell's benches
    benches = entry.benches
    rows = spec_rows(benches)
    values = row_values(out / "signoff")
    pending = pending_keys()
    row_results = []
    for row in rows:
        for corner in corners:
            value = values.get((row["name"], corner))
            status = judge(row, value)
            open_row = f"jetsam:spec:{row['name']}" in pending
            row_results.append({"row": row["name"], "figure": row["figure"], "corner": corner, "value": value,
                                "unit": row.get("unit", ""), "limit": limit_text(row), "status": status,
                                "pending": open_row})
            if status in ("missed", "not measured") and not open_row:
                failures.append(f"row {row['name']} at {corner}: {status}")

    # benches that no row reads, simulated on their own
    folders = {}
    for bench in benches:
        folders[bench] = out / "signoff"
        if spec_rows([bench]):
            continue
        folders[bench] = out / f"sim-{bench}"
        done = run(["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), *variables,
                    "--out", folders[bench]], f"simulate {bench}")
        if done.returncode != 0:
            raise CheckError(f"signoff sim {bench} ended with exit code {done.returncode}")

    figures = {}
    cross = {}
    curves = {}
    for bench in benches:
        for corner in corners:
            table, run_folder = bench_figures(folders[bench], bench, corner)
            if bench in TRANSFER_BENCHES:
                try:
                    slow = measure.read_table(run_folder / f"{bench}_slow.txt")
                    curves.setdefault(corner, {})[bench] = schmitt.transfer_curve(slow)
                except measure.MeasureError as error:
                    raise CheckError(f"transfer curve of {bench} at {corner}: {error}") from None
            figures.setdefault(corner, {}).update({f"{bench}.{name}": value for name, value in table.items()})
            try:
                results_here = crosscheck.run(bench, run_folder)
            except crosscheck.CrossCheckError as error:
                raise CheckError(f"cross-checks of {bench} at {corner}: {error}") from None
            cross.setdefault(corner, []).extend({"verdict": v, "text": t} for v, t in results_here)
            failures.extend(f"cross-check at {corner}: {t}" for v, t in results_here if v not in ("PASS", "NOTE"))

    # wiring of the extracted netlist, against signoff's total and the matching rule
    wiring = None
    if cell in netcap.RULES:
        wiring = wiring_record(extracted / f"{cell}.spice", netcap.RULES[cell],
                               report.get("figures", {}).get(f"{cell}.wiring_fF"))
        failures.extend(wiring_failures(wiring))

    # the stack budget, where the cell's benches measure it
    budgets = judge_budgets(figures, pending)
    failures.extend(f"budget {b['figure']} at {b['corner']}: {b['value']:.4g}" for b in budgets
                    if b["status"] != "met" and not b["pending"])

    area = report.get("figures", {}).get(f"{cell}.area_um2")
    merged, sizes = entry.sizes(params)
    record = {
        "run": run_name,
        "command": "python -m jetsam.check " + " ".join([cell] + [f"--{k} {v}" for k, v in params.items()]),
        "cell": cell, "params": merged, "parameter_set": describe(entry.pcell, merged), "sizes": sizes,
        "library_params": library, "sources": sources(cell),
        "commit": commit, "changed": changed, "date": f"{datetime.date.today():%Y-%m-%d}",
        "signoff": report.get("version"), "verdict_checks": checks,
        "area_um2": area, "checks": results, "rows": row_results, "figures": figures, "crosschecks": cross,
        "wiring": wiring, "budgets": budgets, "failures": failures, "curves": curves,
    }
    out.mkdir(parents=True, exist_ok=True)
    (out / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def print_table(record):
    print(f"== {record['cell']} {record['params']}, run {record['run']}")
    print("== checks")
    for item in record["checks"]:
        print(f"{item['status'].upper():5} {item['check']:9} {item['name']}: {item['text']}")
    print("== specification rows, extracted netlist")
    for row in record["rows"]:
        value = "-" if row["value"] is None else f"{row['value']:.4g}"
        note = " (open in signoff/pending)" if row["pending"] and row["status"] != "met" else ""
        print(f"{row['row']:16} {row['corner']:3} {value:>10} {row['unit']:6} {row['limit']:28} {row['status']}{note}")
    print("== measured, extracted netlist")
    corners = list(record["figures"])
    print(f"{'figure':28} " + " ".join(f"{corner:>10}" for corner in corners))
    for name in record["figures"][corners[0]]:
        print(f"{name:28} " + " ".join(f"{record['figures'][corner][name]:>10.4g}" for corner in corners))
    print("== cross-checks")
    for corner, results in record["crosschecks"].items():
        for result in results:
            print(f"{result['verdict']:5} {corner} {result['text']}")
    if record.get("wiring"):
        print("== wiring, extracted netlist")
        for pair in record["wiring"]["pairs"]:
            print(f"{pair['pair']:10} {pair['first_fF']:8.3f} fF {pair['second_fF']:8.3f} fF "
                  f"{pair['mismatch_pct']:6.2f} % apart, {pair['coupling_fF']:.3f} fF between")
        for limit in record["wiring"]["limits"]:
            print(f"{limit['verdict']:5} {limit['kind']} {limit['pair']}: {limit['value']:.4g} (at most {limit['limit']:g})")
        print(f"{record['wiring']['crosscheck']['verdict']:5} {record['wiring']['crosscheck']['text']}")
    if record.get("budgets"):
        print("== stack budget")
        for budget in record["budgets"]:
            note = " (open in signoff/pending)" if budget["pending"] and budget["status"] != "met" else ""
            print(f"{budget['figure']:24} {budget['corner']:3} {budget['value']:>8.4g} {budget['status']}{note}")
    if record["area_um2"] is not None:
        print(f"== area {record['area_um2']:.2f} um2")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetsam.check", description="Build, sign off and measure a cell")
    parser.add_argument("cell", help="cell name, for example jd_cml_latch_x1")
    for key in PARAMETERS:
        parser.add_argument(f"--{key}", help=f"generator parameter {key}")
    parser.add_argument("--build", help="build folder (default build/, or build/variants/... for other parameters)")
    parser.add_argument("--out", help="folder for the run (default build/check/CELL...)")
    args = parser.parse_args(argv)

    if args.cell not in CELLS:
        say(f"error: unknown cell {args.cell}; the library has {', '.join(CELLS)}")
        return USAGE
    params = {key: getattr(args, key) for key in PARAMETERS if getattr(args, key) is not None}
    tag = run_tag(args.cell, params)
    build_dir = Path(args.build) if args.build else ROOT / ("build" if tag == args.cell else f"build/variants/{tag}")
    out = Path(args.out) if args.out else ROOT / "build" / "check" / tag
    try:
        record = check(args.cell, params, build_dir.resolve(), out.resolve())
    except CheckError as error:
        say(f"error: {error}")
        return STEP_FAILED
    print_table(record)
    for failure in record["failures"]:
        say(f"failed: {failure}")
    say(f"record written to {out / 'record.json'}")
    return CELL_FAILED if record["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
