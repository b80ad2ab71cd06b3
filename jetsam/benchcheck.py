"""Figures, cross-checks and budgets of bench runs"""

import argparse
import math
import sys
from pathlib import Path

from jetsam import crosscheck
from jetsam.check import BUDGETS, CORNERS, FIGURES, CheckError, pending_keys


def say(text):
    print(f"jetsam.benchcheck: {text}", flush=True)


def judge(bench, folder, corner, pending):
    """Every failure of one bench run at one corner, as text"""
    figures = crosscheck.read_figures(folder)
    failures = []

    # every figure the bench must print
    values = {}
    for name, _, _ in FIGURES[bench]:
        try:
            values[name] = crosscheck.figure(figures, name)
        except crosscheck.CrossCheckError as error:
            failures.append(f"{bench} at {corner}: {error}")

    # cross-checks against hand values and second methods
    try:
        for verdict, text in crosscheck.run(bench, folder):
            say(f"{verdict} {bench} {corner} {text}")
            if verdict not in ("PASS", "NOTE"):
                failures.append(f"cross-check of {bench} at {corner}: {text}")
    except crosscheck.CrossCheckError as error:
        failures.append(f"cross-checks of {bench} at {corner}: {error}")

    # budgets of the architecture that this run measures
    for figure_name, where, least, most, key, meaning in BUDGETS:
        name = figure_name.split(".", 1)
        if name[0] != bench or where != corner:
            continue
        value = values.get(name[1])
        if value is None or not math.isfinite(value):
            failures.append(f"budget {figure_name} at {corner}: not measured")
            continue
        met = (least is None or value >= least) and (most is None or value <= most)
        note = "" if met else (" (open in signoff/pending)" if key in pending else "")
        say(f"{'MET' if met else 'MISSED'} {figure_name} at {corner}: {value:.4g}, {meaning}{note}")
        if not met and key not in pending:
            failures.append(f"budget {figure_name} at {corner}: {value:.4g}, {meaning}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetsam.benchcheck",
                                     description="Judge bench runs by their figures, cross-checks and budgets")
    parser.add_argument("runs", help="folder holding BENCH/CORNER run folders, for example build/signoff/jetsam/spec")
    parser.add_argument("benches", nargs="+", help="benches to judge")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, default tt,ss")
    args = parser.parse_args(argv)

    unknown = [bench for bench in args.benches if bench not in FIGURES or bench not in crosscheck.CHECKS]
    if unknown:
        say(f"error: unknown bench {', '.join(unknown)}")
        return 2
    try:
        pending = pending_keys()
    except (OSError, CheckError) as error:
        say(f"error: cannot read signoff/pending ({error})")
        return 2

    failures = []
    for bench in args.benches:
        for corner in args.corners.split(","):
            folder = Path(args.runs) / bench / corner
            say(f"{bench} at {corner}: {folder}")
            try:
                failures.extend(judge(bench, folder, corner, pending))
            except crosscheck.CrossCheckError as error:
                failures.append(f"{bench} at {corner}: {error}")
    for failure in failures:
        say(f"FAIL {failure}")
    say("PASS" if not failures else f"{len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
