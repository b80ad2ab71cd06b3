"""Datasheets from the records of jetsam.check runs"""

import argparse
import json
import sys
from pathlib import Path

from jetsam.check import FIGURES, sources
from jetsam.ports import PORTS

ROOT = Path(__file__).resolve().parents[1]
CORNER_WORDS = {"tt": "tt (1.20 V, 25 °C)", "ss": "ss (1.08 V, 125 °C)"}
UNITS = {"uA": "µA", "ohm": "Ω", "um2": "µm²"}

FUNCTION = {
    "jd_bias": (
        "jd_bias is the tail-current reference of the library. A current of 20 µA into IREF flows through a "
        "diode-connected sg13_lv_nmos (one 2 µm by 0.5 µm finger) and sets VBN, which an rppd filter and a MOS "
        "decoupling capacitor pass to the bias track. Every CML cell mirrors VBN into its tail, one finger per "
        "20 µA, so a 1:10 tail carries 200 µA. It plays the part of the reference current of the current "
        "comparator in the thesis A Design of a Full-Swing BiCMOS Schmitt Trigger Circuit, section 2.5."),
    "jd_cml_latch_x1": (
        "jd_cml_latch_x1 is a CML D latch. While CK is high the data pair steers the tail current into one load "
        "and Q follows D. While CK is low the cross-coupled hold pair keeps the last state. The tail is a 1:10 "
        "mirror of jd_bias on VBN. D and DN take data level, CK and CKN take clock level, and Q and QN drive "
        "data level."),
}

LEVELS = {"D": "data", "DN": "data", "CK": "clock", "CKN": "clock", "Q": "data", "QN": "data"}

# the architecture's hand budget at the slow corner: figure, quantity, budget, least, greatest, unit
BUDGET = {
    "jd_bias": [
        ("bias.itail_ua", "x1 tail current at 0.30 V drain", "200 µA (10 x IREF)", None, None, "µA"),
    ],
    "jd_cml_latch_x1": [
        ("latch_x1.switch_vgs_v", "data pair gate-source voltage at 200 µA", "0.51 to 0.55 V", 0.51, 0.55, "V"),
        ("latch_x1.q_high_v", "data output high", "1.08 V", None, None, "V"),
        ("latch_x1.q_low_v", "data output low", "0.78 V", None, None, "V"),
        ("latch_x1.src_v", "data-pair source, pair fully switched", "about 0.51 to 0.57 V", 0.51, 0.57, "V"),
        ("latch_x1.tail_v", "tail node", "at least 0.27 V", 0.27, None, "V"),
        ("latch_x1.clock_vds_v", "clock pair drain-source voltage", "at least 0.15 V", 0.15, None, "V"),
        ("latch_x1.headroom_v", "stack headroom (least VDS - VDSsat)", "at least 0 V, every device saturated", 0.0, None, "V"),
        ("latch_x1.itail_ua", "tail current (16 µm pairs, no layout)", "186 µA", None, None, "µA"),
        ("latch_x1.swing_settled_mv", "swing (16 µm pairs, no layout)", "273 mV", None, None, "mV"),
    ],
}


class DatasheetError(ValueError):
    pass


def load(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: cannot read the run record ({error})") from None
    if not isinstance(record, dict):
        raise DatasheetError(f"{path}: the run record is not a table of keys")
    for key in ("run", "cell", "params", "parameter_set", "sizes", "figures", "rows", "checks", "crosschecks",
                "commit", "changed", "date", "signoff", "command", "area_um2", "sources"):
        if key not in record:
            raise DatasheetError(f"{path}: the run record has no {key}")
    for corner in ("tt", "ss"):
        if corner not in record["figures"]:
            raise DatasheetError(f"{path}: the run record has no figures at {corner}")
    return record


def unit(text):
    return UNITS.get(text, text)


def number(value):
    if value is None:
        return "not measured"
    return f"{value:.4g}"


def run_line(record):
    changed = ", with uncommitted changes" if record.get("changed") else ""
    return (f"Run {record['run']}: `{record['command']}` at commit {record['commit']}{changed} on {record['date']}, "
            f"signoff {record['signoff']}, on the netlist that `signoff extract` writes.")


def stale(record):
    """Sources whose digests differ from the ones the run measured"""
    now = sources(record["cell"])
    return sorted(path for path in set(now) | set(record["sources"]) if now.get(path) != record["sources"].get(path))


# sections

def ports_table(cell):
    lines = ["| Port | Direction | Use | Level |", "|---|---|---|---|"]
    for name, direction, use in PORTS[cell]:
        lines.append(f"| {name} | {direction.lower()} | {use.lower()} | {LEVELS.get(name, '')} |")
    return lines


def fingers(count):
    return f"{count} finger{'' if count == 1 else 's'}"


def sizes_table(record):
    sizes = record["sizes"]
    if record["cell"] == "jd_bias":
        return ["| Device | Size |", "|---|---|",
                f"| Diode, sg13_lv_nmos | one finger, {sizes['wdiode']:g} µm by {sizes['ldiode']:g} µm |",
                f"| Filter, rppd | {sizes['rwidth']:g} µm wide, {sizes['rlength']:g} µm long |",
                f"| Decoupling, sg13_lv_nmos | {sizes['wcap']:g} µm by {sizes['lcap']:g} µm |"]
    return ["| Device | Size |", "|---|---|",
            f"| Tail, sg13_lv_nmos | {fingers(sizes['ng_tail'])} of {sizes['w_tail'] / sizes['ng_tail']:g} µm "
            f"by {sizes['l_tail']:g} µm |",
            f"| Data, hold and clock pairs, sg13_lv_nmos | each device {fingers(sizes['ng_pair'])} of "
            f"{sizes['finger']:g} µm by {sizes['l_pair']:g} µm ({sizes['w_pair']:g} µm) |",
            f"| Loads, rppd | {sizes['w_load']:g} µm wide, {sizes['l_load']:g} µm long |"]


def rows_table(record):
    lines = ["| Row | Figure | tt | ss | Limit | Status |", "|---|---|---|---|---|---|"]
    by_row = {}
    for row in record["rows"]:
        by_row.setdefault(row["row"], {})[row["corner"]] = row
    for name, corners in by_row.items():
        first = next(iter(corners.values()))
        status = "met" if all(row["status"] == "met" for row in corners.values()) else "not met"
        values = [f"{number(corners[c]['value'])} {unit(first['unit'])}" if c in corners else "-" for c in ("tt", "ss")]
        lines.append(f"| {name} | {first['figure']} | {values[0]} | {values[1]} | {first['limit']} | {status} |")
    return lines


def figures_table(record):
    bench_figures = [(f"{bench}.{name}", meaning, unit(u)) for bench in FIGURES for name, meaning, u in FIGURES[bench]]
    lines = ["| Figure | Meaning | tt | ss | Unit |", "|---|---|---|---|---|"]
    for key, meaning, u in bench_figures:
        if key in record["figures"]["tt"]:
            lines.append(f"| {key} | {meaning} | {number(record['figures']['tt'][key])} | "
                         f"{number(record['figures']['ss'].get(key))} | {u} |")
    return lines


def budget_table(record):
    lines = ["| Quantity | Budget at ss | Measured at ss | Against the budget |", "|---|---|---|---|"]
    misses = []
    for key, quantity, budget, least, greatest, figure_unit in BUDGET[record["cell"]]:
        value = record["figures"]["ss"].get(key)
        if value is None:
            raise DatasheetError(f"the run record has no figure {key} at ss")
        if least is None and greatest is None:
            verdict = "for comparison"
        elif (least is not None and value < least) or (greatest is not None and value > greatest):
            verdict = "missed"
            misses.append(f"{quantity} is {number(value)} {figure_unit} at ss against a budget of {budget}")
        else:
            verdict = "met"
        lines.append(f"| {quantity} | {budget} | {number(value)} {figure_unit} ({key}) | {verdict} |")
    return lines, misses


def crosscheck_lines(record):
    lines = []
    for corner in ("tt", "ss"):
        for result in record["crosschecks"].get(corner, []):
            lines.append(f"- {corner}: {result['verdict']}, {result['text']}")
    return lines


def checks_lines(record):
    lines = []
    for item in record["checks"]:
        lines.append(f"- {item['check']} {item['name']}: {item['status']}, {item['text']}")
    return lines


def unmet(record):
    found = []
    for row in record["rows"]:
        if row["status"] != "met":
            found.append(f"Row {row['row']} is {row['status']} at {row['corner']}: {number(row['value'])} "
                         f"{unit(row['unit'])} against {row['limit']}.")
    for item in record["checks"]:
        if item["status"] not in ("pass", "n/a"):
            found.append(f"Check {item['check']} fails for {item['name']}: {item['text']}.")
    for corner in ("tt", "ss"):
        for result in record["crosschecks"].get(corner, []):
            if result["verdict"] != "PASS":
                found.append(f"Cross-check at {corner} fails: {result['text']}.")
    return found


def render(record, side=None):
    cell = record["cell"]
    out = [f"<!-- Generated by python -m jetsam.datasheet from {record['run']}"
           f"{' and ' + side['run'] if side else ''}; do not edit. -->", f"# {cell}", "", FUNCTION[cell], ""]

    out += ["## Ports", ""] + ports_table(cell) + [""]
    out += ["## Parameters", "",
            f"The library cell is built from `{record['parameter_set']}`, which sizes both the layout and the "
            "schematic netlist.", ""] + sizes_table(record) + [""]
    if record["area_um2"] is not None:
        out += [f"The cell is {record['area_um2']:.2f} µm² (15.12 µm high), from run {record['run']}.", ""]

    out += ["## Measured after extraction", "", run_line(record),
            f"The corners are {CORNER_WORDS['tt']} and {CORNER_WORDS['ss']}.", ""]
    out += ["### Specification rows", ""] + rows_table(record) + [""]
    out += ["### Bench figures", ""] + figures_table(record) + [""]
    if cell == "jd_cml_latch_x1":
        out += ["The swing row reads half the peak-to-peak of V(Q) - V(QN) in each output half-period, which "
                "cancels the common kick of both outputs at each clock edge. It still holds the data input's "
                "feedthrough while the latch holds, so it reads above the settled swing, which is given beside it.",
                "The stack headroom is each conducting device's drain-source voltage less the saturation voltage "
                "(the model's VDSsat) of a one-finger replica held at the same node voltages, at the end of the "
                "transparent and hold phases for both data values.", ""]

    lines, misses = budget_table(record)
    out += ["## Against the hand budget", "",
            "The architecture budgets the stack at the slow corner (jetsam-divider architecture, section Signal "
            f"levels and headroom). Run {record['run']} gives:", ""] + lines + [""]

    out += ["## Cross-checks", "", f"Each figure is compared with a hand value or a second method, from run "
            f"{record['run']}.", ""] + crosscheck_lines(record) + [""]
    out += ["## Sign-off checks of the cell", "", f"From run {record['run']}:", ""] + checks_lines(record) + [""]

    found = unmet(record) + [f"The {miss}." for miss in misses]
    out += ["## Not met", ""]
    out += [f"- {line}" for line in found] if found else ["Every row, check and budget of this run is met."]
    out += [""]

    if side:
        out += [f"## Example parameter set {side['parameter_set']}", "",
                f"This set builds a latch with 2 µm pairs and 3 kΩ loads. It shows what a narrow pair does at the "
                "slow corner (design-review finding DR1).", "", run_line(side), ""]
        out += sizes_table(side) + [""]
        out += rows_table(side) + [""] + figures_table(side) + [""]
        side_found = unmet(side)
        out += ["Not met for this parameter set:", ""] + [f"- {line}" for line in side_found] + [""]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetsam.datasheet", description="Write a cell's datasheet")
    parser.add_argument("record", help="record.json of a jetsam.check run of the library cell")
    parser.add_argument("--side", help="record.json of a run of another parameter set, shown as a side table")
    parser.add_argument("--out", required=True, help="the datasheet to write")
    args = parser.parse_args(argv)
    try:
        record = load(args.record)
        side = load(args.side) if args.side else None
        if side and side["cell"] != record["cell"]:
            raise DatasheetError(f"the side run measures {side['cell']}, not {record['cell']}")
        text = render(record, side)
    except DatasheetError as error:
        print(f"jetsam.datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"jetsam.datasheet: wrote {args.out} from {record['run']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
