"""Trunk heights of the refdiv slice against the matching rule"""

import argparse
import concurrent.futures
import datetime
import random
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from jetsam import block, check, netcap, slices  # noqa: E402
from jetsam.block import Trunk  # noqa: E402
from jetsam.slices import REFDIV  # noqa: E402

RUNS = ROOT / "build" / "study" / "slice"
CONFIG = "signoff/jetsam.toml"
CELLS = ("jd_s2d", "jd_cml_buf_x1", "jd_cml_latch_x1", "jd_cml2cmos")
JOBS = 4

# heights a drawn trunk may take, and the least distance kept between trunks that overlap along x
LOWEST, HIGHEST = 3.93, 12.45
SPACING = 0.60

FIRST = {"CKS": Trunk(4.62), "SQ": Trunk(9.555), "SQN": Trunk(5.40), "CK": Trunk(5.88), "CKN": Trunk(8.95),
         "M": Trunk(12.30), "MN": Trunk(6.95), "S": Trunk(7.95), "SN": Trunk(11.625)}

# each case changes some trunks of the one before it
CASES = [
    ("first heights", {}),
    ("S low at 4.50", {"S": Trunk(4.50)}),
    ("SN at 10.40", {"SN": Trunk(10.40)}),
    ("S back at 7.95, SN at 12.45", {"S": Trunk(7.95), "SN": Trunk(12.45), "M": Trunk(11.70)}),
    ("CK 4.60, CKN 10.20", {"CK": Trunk(4.60), "CKN": Trunk(10.20)}),
]


def say(text):
    print(f"slice_trunks: {text}", flush=True)


def extract(build, cells, out):
    command = ["signoff", "extract", CONFIG, *cells, "-D", f"build={build}", "--out", str(out / "log"),
               "--to", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-600:]}")


def draw(folder, trunks):
    block.TRUNKS["refdiv"] = trunks
    built = block.RefdivSlice()
    built.write(folder / "build", layout_by_view=True)
    return [(net, left, right, y) for net, left, right, y in built.trunks]


def evaluate(folder, trunks, cell_paths):
    """Draw, extract and measure one trunk table; None where the trunks clash"""
    try:
        draw(folder, trunks)
    except block.SliceError:
        return None
    extract(folder / "build", [REFDIV.name], folder / "extracted")
    return netcap.slice_report(folder / "extracted" / f"{REFDIV.name}.spice", cell_paths, REFDIV)


def evaluate_all(tables, cell_paths, tag):
    """Measure each (name, trunks) in worker processes, one kit load per process"""
    results = {}
    with concurrent.futures.ProcessPoolExecutor(JOBS) as pool:
        jobs = {pool.submit(evaluate, RUNS / f"{tag}{index:03d}", found, cell_paths): index
                for index, (_, found) in enumerate(tables)}
        for job in concurrent.futures.as_completed(jobs):
            results[jobs[job]] = job.result()
    return [results[index] for index in range(len(tables))]


def spread(trunks, extents):
    """The least distance between two trunks that overlap along x"""
    least = HIGHEST - LOWEST
    for index, (net, left, right) in enumerate(extents):
        for other, other_left, other_right in extents[index + 1:]:
            if left < other_right and other_left < right:
                least = min(least, abs(trunks[net].y - trunks[other].y))
    return least


def draws(count, seed, extents):
    """Trunk tables with heights drawn at random on a 10 nm grid, each keeping SPACING"""
    chooser = random.Random(seed)
    found = []
    while len(found) < count:
        trunks = {net: Trunk(round(chooser.uniform(LOWEST, HIGHEST), 2)) for net in FIRST}
        if spread(trunks, extents) >= SPACING:
            found.append(trunks)
    return found


def score(pairs):
    """The worst coupling share of its limit, then the sum of the mismatches"""
    if pairs is None:
        return (float("inf"), float("inf"))
    return (round(max(pair["added"]["coupling_fF"] / slices.COUPLING_MAX for pair in pairs), 2),
            sum(pair["added"]["mismatch_pct"] for pair in pairs))


def descend(start, sweeps, cell_paths):
    """Move one trunk at a time to the height of the grid that scores best, the others held"""
    best = dict(start)
    best_score = score(evaluate_all([("start", best)], cell_paths, "descent-start")[0])
    tried = []
    grid = [round(LOWEST + 0.25 * step, 2) for step in range(int((HIGHEST - LOWEST) / 0.25) + 1)]
    for sweep in range(sweeps):
        for net in FIRST:
            tables = [(f"sweep {sweep} {net}={y:g}", dict(best, **{net: Trunk(y)})) for y in grid]
            found = evaluate_all(tables, cell_paths, f"descent{sweep}-{net}-")
            for (name, table), pairs in zip(tables, found):
                if score(pairs) < best_score:
                    best, best_score = table, score(pairs)
            say(f"sweep {sweep}, {net} at {best[net].y:g}: worst coupling {best_score[0]:.2f} of its limit, "
                f"mismatches {best_score[1]:.1f} %")
        tried.append((f"after sweep {sweep}", dict(best)))
    return tried


def row(name, pairs):
    if pairs is None:
        return f"{name:<34}trunks clash"
    figures = []
    for pair in pairs:
        added = pair["added"]
        figures.append(f"{added['first_fF']:6.3f} {added['second_fF']:6.3f} {added['mismatch_pct']:5.2f} "
                       f"{added['coupling_fF']:5.3f}")
    return f"{name:<34}" + "".join(f"{figure:>26}" for figure in figures)


def heights(trunks):
    return " ".join(f"{net}={trunk.y:g}" + (f"<{trunk.left:g}" if trunk.left else "")
                    + (f">{trunk.right:g}" if trunk.right else "") for net, trunk in trunks.items())


def parse_heights(text):
    """A table from NET=Y pairs, each optionally with <LEFT and >RIGHT dummy lengths"""
    trunks = dict(FIRST)
    for item in text.split():
        net, value = item.split("=")
        left = right = 0.0
        if ">" in value:
            value, right = value.split(">")
        if "<" in value:
            value, left = value.split("<")
        trunks[net] = Trunk(float(value), float(left), float(right))
    return trunks


def balance(start, rounds, cell_paths):
    """Lengthen the lighter line of each pair past its last stub by the length its shortfall needs"""
    trunks = dict(start)
    tried = []
    for number in range(rounds):
        pairs = evaluate_all([("balance", trunks)], cell_paths, f"balance{number}-")[0]
        extents = {net: (left, right) for net, left, right, _ in draw(RUNS / "extents", trunks)}
        for pair in pairs:
            first, second = pair["lines"]
            added = pair["added"]
            light, heavy = (first, second) if added["first_fF"] < added["second_fF"] else (second, first)
            light_fF = min(added["first_fF"], added["second_fF"])
            short = abs(added["first_fF"] - added["second_fF"])
            left, right = extents[light]
            per_um = light_fF / (right - left)
            grow = round(short / per_um / 2, 2)
            trunk = trunks[light]

            # grow both ends alike, so that the line keeps its place among its neighbours
            trunks[light] = Trunk(trunk.y, round(trunk.left + grow, 2), round(trunk.right + grow, 2))
            say(f"balance {number}: {light} is {short:.3f} fF short of {heavy}, {per_um:.3f} fF/um, "
                f"{grow:g} um more at each end")
        tried.append((f"balanced {number + 1}", dict(trunks)))
    return tried


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trunk heights of the refdiv slice against the matching rule")
    parser.add_argument("--search", type=int, default=0, metavar="N", help="also try N heights drawn at random")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--descend", type=int, default=0, metavar="SWEEPS",
                        help="then move each trunk in turn from the best case, SWEEPS times")
    parser.add_argument("--start", help="start the descent or balance from these heights, as NET=Y ...")
    parser.add_argument("--balance", type=int, default=0, metavar="ROUNDS",
                        help="then lengthen the lighter line of each pair, ROUNDS times")
    parser.add_argument("--no-cases", action="store_true", help="leave out the listed cases")
    parser.add_argument("--out", help="write the table here as well")
    args = parser.parse_args(argv)

    # extract the cells once from the library build
    say("building and extracting the library cells")
    subprocess.run(["make", "--no-print-directory", "cells"], cwd=ROOT, check=True, capture_output=True)
    extract(ROOT / "build", CELLS, RUNS / "cells")
    cell_paths = {cell: RUNS / "cells" / f"{cell}.spice" for cell in CELLS}

    # the listed cases, each on the one before
    tables = []
    trunks = dict(FIRST)
    for name, change in CASES:
        trunks.update(change)
        if not args.no_cases:
            tables.append((name, dict(trunks)))
    if args.start:
        tables.append(("given start", parse_heights(args.start)))

    # the drawn cases, within the extents of the first slice
    if args.search:
        extents = [(net, left, right) for net, left, right, _ in draw(RUNS / "extents", dict(FIRST))]
        tables += [(f"draw {index}", found) for index, found in enumerate(draws(args.search, args.seed, extents))]

    # measure every case, then descend from the best
    say(f"measuring {len(tables)} cases")
    results = dict(enumerate(evaluate_all(tables, cell_paths, "case")))
    if args.descend:
        start = min(range(len(tables)), key=lambda index: score(results[index]))
        say(f"descending from {tables[start][0]}")
        for name, found in descend(tables[start][1], args.descend, cell_paths):
            tables.append((name, found))
            results[len(tables) - 1] = evaluate_all([(name, found)], cell_paths, "final")[0]
    if args.balance:
        for name, found in balance(tables[-1][1], args.balance, cell_paths):
            tables.append((name, found))
            results[len(tables) - 1] = evaluate_all([(name, found)], cell_paths, "final")[0]

    commit, changed = check.git_state()
    commit += "+changes" if changed else ""
    lines = [f"run slice-trunks-{datetime.date.today():%Y%m%d}-{commit}, extracted with signoff extract",
             f"command: python benches/study/slice_trunks.py {' '.join(argv if argv is not None else sys.argv[1:])}",
             "added wiring of each pair: first and second line in fF, mismatch in %, coupling in fF", "",
             f"{'case':<34}" + "".join(f"{a + ':' + b:>26}" for a, b in REFDIV.pairs)]
    listed = 0 if args.no_cases else len(CASES)
    order = (list(range(listed)) + sorted(range(listed, len(tables)), key=lambda index: score(results[index]))
             if not (args.descend or args.balance) else list(range(len(tables))))
    for index in order:
        lines.append(row(tables[index][0], results[index]))
    lines += ["", "heights of each case in um"]
    lines += [f"{tables[index][0]:<34}{heights(tables[index][1])}" for index in order]
    text = "\n".join(lines) + "\n"
    print(text)
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
