"""Second reading of the MOS terminal-voltage rating"""

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from jetsam import check, crosscheck, measure, ratings  # noqa: E402

CONFIG = "signoff/jetsam.toml"
RUNS = ROOT / "build" / "study"
AGREEMENT = 0.01

# PSP's terminal voltages as the kit's model reports them, about the end of the channel that acts as source
QUANTITIES = {"ds": "{d}[vds]", "gs": "{d}[vgs]", "sb": "{d}[vsb]", "gd": "{d}[vgs] - {d}[vds]",
              "gb": "{d}[vgs] + {d}[vsb]", "db": "{d}[vds] + {d}[vsb]"}

# PSP swaps drain and source where the channel reverses, so pairs are compared by class
CLASSES = {"ds": "drain-source", "gs": "gate-channel", "gd": "gate-channel", "sb": "channel-bulk",
           "db": "channel-bulk", "gb": "gate-bulk"}
PAIR_CLASS = {("drain", "source"): "drain-source", ("drain", "gate"): "gate-channel",
              ("gate", "source"): "gate-channel", ("source", "bulk"): "channel-bulk",
              ("drain", "bulk"): "channel-bulk", ("gate", "bulk"): "gate-bulk"}


def say(text):
    print(f"ratings_crosscheck: {text}", flush=True)


def device_vector(device):
    """ngspice's name of the PSP instance inside the kit's subcircuit for one device"""
    return f"@n.{device.instance}.{device.device}.n{device.model}"


def mos_lines(subcircuit, netlist):
    """(element, model) of each lv MOS line of a subcircuit, read with a plain pattern apart from jetsam.ratings"""
    text = Path(netlist).read_text().lower()
    body = re.search(rf"(?ms)^\.subckt {re.escape(subcircuit)}\s.*?^\.ends", text)
    if not body:
        raise SystemExit(f"ratings_crosscheck: {netlist} has no subcircuit {subcircuit}")
    return re.findall(r"(?m)^(x\S+)\s.*?\s(sg13_lv_[np]mos)(?=\s|$)", body[0])


def second_deck(deck, bench, devices):
    """The run's deck with every device's own terminal voltages saved and their largest magnitudes printed"""
    saves = ["save all"] + [f"save {device_vector(device)}[{name}]" for device in devices
                            for name in ("vds", "vgs", "vsb")]
    lines = []
    for line in deck.splitlines():
        if re.match(r"(?i)^tran\s", line):
            lines += saves
        lines.append(line)
        table = re.match(rf"(?i)^wrdata\s+({re.escape(bench)}_mos\w*)\.txt", line)
        if table:
            for index, device in enumerate(devices):
                for name, form in QUANTITIES.items():
                    expression = form.format(d=device_vector(device))
                    lines.append(f"let r_{table[1]}_{index}_{name} = vecmax(abs({expression}))")
                    lines.append(f"print r_{table[1]}_{index}_{name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="MOS terminal-voltage rating against ngspice's own device voltages")
    parser.add_argument("--bench", default="s2d", choices=sorted(measure.RATED))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(HERE / "ratings_crosscheck.txt"))
    args = parser.parse_args(argv)
    tables, instances = measure.RATED[args.bench]

    # the bench as signoff runs it
    commit, changed = check.git_state()
    commit += "+changes" if changed else ""
    run = f"ratings-crosscheck-{datetime.date.today():%Y%m%d}-{commit}"
    folder = RUNS / run
    say(f"run {run}: signoff sim {args.bench} at {args.corner}")
    done = subprocess.run(["signoff", "sim", CONFIG, args.bench, "--corner", args.corner, "-j", "1", "--out",
                           str(folder)], cwd=ROOT, capture_output=True, text=True)
    run_folder = folder / "spec" / args.bench / args.corner
    if not (run_folder / "post.log").is_file():
        raise SystemExit(f"ratings_crosscheck: signoff sim left no post.log: {(done.stdout + done.stderr)[-600:]}")
    figure = crosscheck.figure(crosscheck.read_figures(run_folder), "mos_terminal_max_v")

    # the rating's own reading of each table, device by device
    netlist, deck = run_folder / "cells.spice", run_folder / "run.sp"
    devices = ratings.devices(netlist, deck, instances)
    first = {table: ratings.device_stress(measure.read_table(run_folder / table), devices) for table in tables}

    # the device list by a plain pattern, which must match the rating's
    placed = ratings.read_instances(deck)
    listed = sorted((instance, element, model) for instance in instances
                    for element, model in mos_lines(placed[instance][1], netlist))
    if listed != sorted((d.instance, d.device, d.model) for d in devices):
        raise SystemExit("ratings_crosscheck: the plain pattern and jetsam.ratings list different devices")

    # the same deck again, with ngspice's own terminal voltages of every device
    second = folder / "second"
    shutil.rmtree(second, ignore_errors=True)
    second.mkdir(parents=True)
    shutil.copy(netlist, second / "cells.spice")
    (second / "run.sp").write_text(second_deck(deck.read_text(), args.bench, devices))
    say(f"second run of the deck with {3 * len(devices)} device vectors saved")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"))
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=second, capture_output=True, text=True,
                         env=environment).stdout
    (second / "run.log").write_text(log)
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(r_\w+) = (\S+)$", log)}
    if len(printed) != len(tables) * len(devices) * len(QUANTITIES):
        raise SystemExit(f"ratings_crosscheck: the second run printed {len(printed)} readings; see {second}/run.log")

    # compare device by device, and the worst pair by class
    arguments = sys.argv[1:] if argv is None else argv
    lines = [f"Generated by benches/study/ratings_crosscheck.py: mos_terminal_max_v of bench {args.bench} at "
             f"{args.corner} against ngspice's own PSP terminal voltages, run {run}.",
             "",
             " ".join(["command: python benches/study/ratings_crosscheck.py", *arguments]),
             f"figure printed by the post: mos_terminal_max_v = {figure:.6g} V",
             f"agreement asked for: {AGREEMENT:.0%} on every device, 1 mV at least",
             "PSP reports vds, vgs and vsb about the end of the channel that acts as source, so a pair is compared",
             "by class: drain-source, gate-channel (gate-drain or gate-source), channel-bulk, gate-bulk.", ""]
    failures = []
    for table in tables:
        rerun = ratings.device_stress(measure.read_table(second / table), devices)
        lines.append(f"table {table}: device, rating's pair, rating's volts, ngspice's volts, ngspice's worst class")
        for index, (stress, again) in enumerate(zip(first[table], rerun)):
            readings = {name: printed[f"r_{table[:-4]}_{index}_{name}".lower()] for name in QUANTITIES}
            ngspice = max(readings.values())
            worst_name = max(readings, key=readings.get)
            pair = f"{stress.pair[0]}-{stress.pair[1]}"
            lines.append(f"  {stress.instance}.{stress.device:<8}{pair:<16}{stress.volts:10.5f}{ngspice:10.5f}"
                         f"  {CLASSES[worst_name]}")
            if abs(ngspice - stress.volts) > max(AGREEMENT * max(ngspice, stress.volts), 1e-3):
                failures.append(f"{table} {stress.instance}.{stress.device}: {stress.volts:.5f} V against "
                                f"{ngspice:.5f} V")
            if again.volts != stress.volts:
                failures.append(f"{table} {stress.instance}.{stress.device}: the second run's table gives "
                                f"{again.volts:.6g} V, the signoff run's {stress.volts:.6g} V")
        worst = max(first[table], key=lambda stress: stress.volts)
        index = first[table].index(worst)
        same_class = max(printed[f"r_{table[:-4]}_{index}_{name}".lower()] for name in QUANTITIES
                         if CLASSES[name] == PAIR_CLASS[worst.pair])
        lines.append(f"  worst: {worst}")
        lines.append(f"  ngspice's largest {PAIR_CLASS[worst.pair]} voltage of {worst.instance}.{worst.device}: "
                     f"{same_class:.5f} V")
        if abs(same_class - worst.volts) > max(AGREEMENT * worst.volts, 1e-3):
            failures.append(f"{table}: the worst pair's class reads {same_class:.5f} V in ngspice")
        lines.append("")
    overall = max((max(stresses, key=lambda stress: stress.volts) for stresses in first.values()),
                  key=lambda stress: stress.volts)
    # The post prints six significant digits.
    if abs(overall.volts - figure) > 1e-5 * figure:
        failures.append(f"the post printed {figure:.6g} V, the tables give {overall.volts:.6g} V")
    lines.append("verdict: " + ("PASS, every device agrees" if not failures else "FAIL: " + "; ".join(failures)))

    text = "\n".join(lines) + "\n"
    print(text, end="")
    Path(args.out).write_text(text)
    say(f"wrote {args.out}")
    return 0 if not failures else 1


if __name__ == "__main__":
    sys.exit(main())
