"""Tail-node lever study of the divide-by-two"""

import argparse
import concurrent.futures
import dataclasses
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import div2  # noqa: E402
from jetsam.measure import MeasureError, read_table  # noqa: E402

DECK = HERE / "div2.sp"
CDL = ROOT / "build" / "cdl"
RUNS = ROOT / "build" / "study"
FINGER = 2.0
CLOCK_SWING = 0.3
JOBS_MAX = 2

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "vdd": 1.2, "temp": 25},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "vdd": 1.08, "temp": 125},
}


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    clock_width: float = 12.0
    tail_length: float = 0.5
    clock_high: float = 0.2
    load_ff: float = 10.0
    pair_width: float = 12.0


CASES = [
    Case("present"),
    Case("clock 16 um", clock_width=16.0),
    Case("clock 20 um", clock_width=20.0),
    Case("clock 24 um", clock_width=24.0),
    Case("tail L 0.35 um", tail_length=0.35),
    Case("tail L 0.7 um", tail_length=0.7),
    Case("clock high VDD - 0.15 V", clock_high=0.15),
    Case("clock high VDD - 0.1 V", clock_high=0.1),
    Case("load 5 fF", load_ff=5.0),
    Case("load 20 fF", load_ff=20.0),
    Case("clock 16 um, high VDD - 0.15 V", clock_width=16.0, clock_high=0.15),
    Case("clock 20 um, high VDD - 0.15 V", clock_width=20.0, clock_high=0.15),
    Case("data and hold pairs 24 um", pair_width=24.0),
    Case("clock 20 um, data and hold pairs 24 um", clock_width=20.0, pair_width=24.0),
    Case("every pair 20 um", clock_width=20.0, pair_width=20.0),
    Case("every pair 24 um", clock_width=24.0, pair_width=24.0),
]


def slug(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def say(text):
    print(f"study: {text}", flush=True)


# variant netlists

def set_parameters(text, instance, values):
    """Rewrite key=value parameters on one instance line of a CDL; every key must already be there"""
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise StudyError(f"{len(found)} instance lines named {instance}; exactly one is needed")
    fields = lines[found[0]].split()
    for key, value in values.items():
        hits = [i for i, field in enumerate(fields) if field.lower().startswith(f"{key}=")]
        if len(hits) != 1:
            raise StudyError(f"{instance} carries {len(hits)} parameters {key}=; exactly one is needed")
        fields[hits[0]] = f"{key}={value}"
    lines[found[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


def fingers(width):
    count = width / FINGER
    if count < 1 or abs(count - round(count)) > 1e-9:
        raise StudyError(f"{width} um is not a whole number of {FINGER} um fingers")
    return {"w": f"{width:g}u", "ng": str(round(count))}


def cells(case, latch_cdl, bias_cdl):
    """The schematic netlists of jd_bias and jd_cml_latch_x1 with the case's sizes"""
    clock, pair = fingers(case.clock_width), fingers(case.pair_width)
    tail = {"l": f"{case.tail_length:g}u"}
    for name in ("XMCK", "XMCKN"):
        latch_cdl = set_parameters(latch_cdl, name, clock)
    for name in ("XMD", "XMDN", "XMH1", "XMH2"):
        latch_cdl = set_parameters(latch_cdl, name, pair)
    latch_cdl = set_parameters(latch_cdl, "XMT", tail)
    bias_cdl = set_parameters(bias_cdl, "XM1", tail)
    return f"* schematic netlists for {case.name}\n{bias_cdl}\n{latch_cdl}"


def corner_lines(corner, case, kit):
    values = CORNERS[corner]
    models = kit / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* {corner}: {values['vdd']} V, {values['temp']} C",
        f".lib {models / 'cornerMOSlv.lib'} {values['mos']}",
        f".lib {models / 'cornerRES.lib'} {values['res']}",
        f".temp {values['temp']}",
        ".option seed=1",
        f".param vdd={values['vdd']} ckhigh={case.clock_high} cload={case.load_ff}f",
    ]) + "\n"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise StudyError(f"no ihp-sg13g2 kit under {root}")
    return kit


# one simulation

NUMBER = r"([-+0-9.eE]+)"
PRINTED = ("own_vdss_v", "replica_vdss_v")
VMAX = re.compile(r"^OSDI\(debug\) n\.[\w.]*\.x?r\d+\.nr1: WARNING: V\(i[12],c\) voltage is greater than specified by vmax$")
FAILURE = re.compile(r"error|warning|aborted|too small|singular|not found|cannot|unknown", re.IGNORECASE)


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*{NUMBER}", log, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"the log prints {name} {len(found)} times; exactly once is needed")
    return float(found[0])


def check_log(log, returncode, where):
    if returncode != 0:
        raise StudyError(f"{where}: ngspice exited with {returncode}")

    # Pass the rppd vmax warning only before the initial transient solution, because the kit's r3_cmc
    # prints it while Newton iterates the operating point, far from the converged resistor voltages.
    lines = log.splitlines()
    start = next((i for i, line in enumerate(lines) if line.startswith("Initial Transient Solution")), None)
    if start is None:
        raise StudyError(f"{where}: the log holds no initial transient solution")
    lines = [line for line in lines[:start] if not VMAX.search(line)] + lines[start:]
    bad = [line for line in lines if FAILURE.search(line)]
    if bad:
        raise StudyError(f"{where}: {bad[0].strip()}")


def simulate(case, corner, kit, latch_cdl, bias_cdl):
    folder = RUNS / slug(case.name) / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells(case, latch_cdl, bias_cdl))
    (folder / "corner.spice").write_text(corner_lines(corner, case, kit))
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    loads = "".join(f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + loads)
    (folder / "div2.sp").write_text(DECK.read_text())
    table = folder / "div2.txt"
    table.unlink(missing_ok=True)

    # run ngspice on one thread
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "div2.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    log = (folder / "run.log").read_text()
    where = f"{case.name}, {corner} ({folder / 'run.log'})"
    check_log(log, done.returncode, where)

    # figures from the waveforms and the printed cross-check
    try:
        found = div2.figures(read_table(str(table)), CLOCK_SWING)
    except MeasureError as error:
        raise StudyError(f"{where}: {error}") from None
    found["check"] = {name: printed(log, name) for name in PRINTED}
    return found


# area of the rows from the kit's PCells

def activ_widths(sets):
    """Activ length along the row of each sg13_lv_nmos parameter set, drawn by SG13_dev"""
    import klayout.db as db

    from jetsam import kit, layers

    kit.device_library()
    layout = db.Layout()
    layout.dbu = 0.001
    activ = layout.layer(*layers.LAYERS["Activ"])
    widths = []
    for params in sets:
        cell = layout.create_cell("nmos", "SG13_dev", params)
        if cell is None or cell.bbox_per_layer(activ).empty():
            raise StudyError(f"SG13_dev drew no Activ for nmos {params}")
        widths.append(cell.dbbox_per_layer(activ).width())
    return widths


def row_sets(case):
    def nmos(width, length, count):
        return {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(count)}

    return [nmos(case.clock_width, 0.13, round(case.clock_width / FINGER)),
            nmos(case.pair_width, 0.13, round(case.pair_width / FINGER)),
            nmos(20.0, case.tail_length, 10)]


def areas(cases):
    """Activ lengths of the rows' devices, measured in a child with its own TMPDIR"""
    sets = [row for case in cases for row in row_sets(case)]
    env = dict(os.environ, TMPDIR=tempfile.mkdtemp(prefix="study-kit-"))
    done = subprocess.run([sys.executable, __file__, "--activ", json.dumps(sets)],
                          env=env, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"the Activ lengths could not be measured: {done.stderr.strip() or done.stdout.strip()}")
    widths = json.loads(done.stdout.strip().splitlines()[-1])
    if len(widths) != len(sets):
        raise StudyError(f"{len(widths)} Activ lengths for {len(sets)} devices")
    return {case.name: dict(zip(("clock_um", "pair_um", "tail_um"), widths[3 * i:3 * i + 3]))
            for i, case in enumerate(cases)}


# table

def cell(value, form):
    if value is None:
        return "none"
    if isinstance(value, bool):
        return "yes" if value else "no"
    return format(value, form)


COLUMNS = [
    ("tail mean (V)", "tail_mean_v", ".3f"),
    ("tail least (V)", "tail_min_v", ".3f"),
    ("tail settled (V)", "tail_settled_v", ".3f"),
    ("tail less vdss (V)", "tail_margin_v", ".3f"),
    ("itail (uA)", "itail_ua", ".1f"),
    ("clock Vds (V)", "clock_vds_v", ".3f"),
    ("clock Vds less vdss (V)", "clock_margin_v", ".3f"),
    ("data source (V)", "source_v", ".3f"),
    ("swing (mV)", "swing_mv", ".0f"),
    ("divides", "divides", ""),
    ("clock pin (fF)", "cpin_ff", ".1f"),
    ("delay (ps)", "delay_ps", ".1f"),
]


def table(cases, corners, results):
    header = ["case", "corner", "latch"] + [title for title, _, _ in COLUMNS]
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for case in cases:
        for corner in corners:
            for latch in div2.LATCHES:
                found = results[case.name, corner][latch]
                values = [cell(found.get(key), form) if key in found else "" for _, key, form in COLUMNS]
                rows.append("| " + " | ".join([case.name, corner, latch] + values) + " |")
    return "\n".join(rows)


def area_table(cases, widths):
    rows = ["| case | clock-row fingers | data-row fingers | tail L (um) | clock-row Activ (um) | "
            "data-row Activ (um) | tail-row Activ (um) |",
            "|---|---|---|---|---|---|---|"]
    for case in cases:
        found = widths[case.name]
        rows.append(f"| {case.name} | {2 * round(case.clock_width / FINGER)} | {4 * round(case.pair_width / FINGER)} | "
                    f"{case.tail_length:g} | {2 * found['clock_um']:.2f} | {4 * found['pair_um']:.2f} | "
                    f"{found['tail_um']:.2f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--case", nargs="+", help="case names, default every case")
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    parser.add_argument("--activ", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    # child: Activ lengths only
    if args.activ:
        print(json.dumps(activ_widths(json.loads(args.activ))))
        return 0

    if not 1 <= args.jobs <= JOBS_MAX:
        parser.error(f"--jobs must lie between 1 and {JOBS_MAX}")
    names = {case.name: case for case in CASES}
    unknown = [name for name in args.case or [] if name not in names]
    if unknown:
        parser.error(f"unknown case {unknown[0]!r}; the cases are {', '.join(names)}")
    cases = [names[name] for name in args.case] if args.case else CASES
    if CASES[0] not in cases:
        cases.insert(0, CASES[0])

    # read the built netlists
    try:
        kit = kit_root()
        latch_cdl = (CDL / "jd_cml_latch_x1.cdl").read_text()
        bias_cdl = (CDL / "jd_bias.cdl").read_text()
    except OSError as error:
        say(f"cannot read the built netlists ({error}); run make cells first")
        return 1
    except StudyError as error:
        say(str(error))
        return 1

    # simulate every case at every corner, two at a time
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(simulate, case, corner, kit, latch_cdl, bias_cdl): (case, corner)
                   for case in cases for corner in args.corner}
        for future in concurrent.futures.as_completed(futures):
            case, corner = futures[future]
            try:
                results[case.name, corner] = future.result()
                slave = results[case.name, corner]["slave"]
                say(f"{case.name}, {corner}: slave tail mean {slave['tail_mean_v']:.3f} V")
            except (StudyError, MeasureError) as error:
                failed.append(str(error))
                say(f"FAIL {case.name}, {corner}: {error}")
    if failed:
        say(f"{len(failed)} of {len(futures)} runs failed")
        return 1

    # area of the rows
    say("measuring the rows' Activ lengths from SG13_dev")
    try:
        widths = areas(cases)
    except StudyError as error:
        say(f"FAIL {error}")
        return 1

    # print the tables, every figure from the schematic netlists
    check = max(abs(found["check"]["own_vdss_v"] - found["check"]["replica_vdss_v"]) for found in results.values())
    print()
    print("Schematic netlists, divide-by-two at 1 GHz, figures per latch")
    print()
    print(table(cases, args.corner, results))
    print()
    print("Rows of one latch, Activ summed over the row's devices (the gaps between devices excluded)")
    print()
    print(area_table(cases, widths))
    print()
    print(f"largest difference between the slave MCKN's own vdss and its one-finger replica: {check * 1e6:.1f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
