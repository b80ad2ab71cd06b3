"""Schmitt core sizing study: REFIN's window at 625 MHz and the DC thresholds, on extracted variants"""

import argparse
import concurrent.futures
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from jetsam import schmitt  # noqa: E402
from jetsam.check import git_state  # noqa: E402
from jetsam.measure import MeasureError, crossings, read_table  # noqa: E402

RUNS = ROOT / "build" / "study" / "schmitt_window"
OUTPUT = HERE / "schmitt_window.txt"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
JOBS_MAX = 4
CELLS = ("jd_schm_bicmos", "jd_schm_cmos")
LOAD_CELLS = ("jd_s2d", "sg13g2_dfrbp_1")
FREQUENCY = 625e6

CORNERS = {
    "tt": {"libs": ("mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"), "vdd": 1.2, "temp": 25},
    "ss": {"libs": ("mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"), "vdd": 1.08, "temp": 125},
}
LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib")

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {MODELS}/osdi/mosvar.osdi
osdi {MODELS}/osdi/psp103.osdi
osdi {MODELS}/osdi/psp103_nqs.osdi
osdi {MODELS}/osdi/r3_cmc.osdi
"""

# Each case sets the widths (um) of the threshold control, M1 to M6 of thesis figure 6.1. The generator draws M2,
# M3, M5 and M6 as single fingers, M5 and M6 of one width, and M4 beside the M5/M6 pair, which bounds M4.
BEFORE = {"p1": 11.2, "p2": 2.0, "p3": 2.0, "n4": 8.0, "n5": 2.0, "n6": 2.0}
CASES = {
    "before": BEFORE,
    "stacks wider": dict(BEFORE, p1=22.4, n4=16.0),
    "stacks wider, M2 4 um": dict(BEFORE, p1=22.4, n4=16.0, p2=4.0),
    "stacks wider, M2 4 um, M3 1 um": dict(BEFORE, p1=22.4, n4=16.0, p2=4.0, p3=1.0),
    "M2 4 um, M3 1 um": dict(BEFORE, p2=4.0, p3=1.0),
    "stacks 1.5x, M2 4 um, M3 1.5 um": dict(BEFORE, p1=16.8, n4=12.0, p2=4.0, p3=1.5),
    "M4 24 um, M3 2.8 um": dict(BEFORE, p1=22.4, n4=24.0, p2=4.0, p3=2.8),
    "M4 20 um, M3 2.4 um": dict(BEFORE, p1=22.4, n4=20.0, p2=4.0, p3=2.4),
    "M1 28 um, M4 20 um, M3 2.8 um": dict(BEFORE, p1=28.0, n4=20.0, p2=4.0, p3=2.8),
}


class StudyError(RuntimeError):
    pass


def say(text):
    print(f"schmitt_window: {text}", flush=True)


def slug(case):
    return case.replace(", ", "-").replace(" ", "_")


# draw one case in a process of its own, with the generators' size tables patched

def draw(case, folder):
    from jetsam import cell
    from jetsam.pcells import jd_schm_cmos

    if set(CASES[case]) != set(jd_schm_cmos.CORE):
        raise StudyError(f"{case}: the generator sizes {sorted(jd_schm_cmos.CORE)}, the case {sorted(CASES[case])}")
    jd_schm_cmos.CORE.update(CASES[case])
    for name in CELLS:
        cell.build(name, build_dir=folder)


def run(command, folder, log):
    with open(folder / log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(map(str, command))} failed; see {folder / log}")


def extract(folder, cells):
    run(["signoff", "extract", "signoff/jetsam.toml", *cells, "-D", f"build={folder.relative_to(ROOT)}",
         "--out", str(folder / "extract"), "--to", str(folder / "extracted")], folder, "extract.log")


def run_name(study):
    """The study's run name: its date, the commit, and -dirty where the tree has changes"""
    commit, dirty = git_state()
    return f"{study}-{time.strftime('%Y%m%d')}-{commit}{'-dirty' if dirty else ''}"


def drawing(command, folder):
    """Run a command that loads the kit's PCells in a temporary folder of its own, logged to folder/draw.log,
    because the kit writes fixed files into the temporary folder while it loads; returns its exit code"""
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="jetsam-study-") as temporary:
        env = dict(os.environ, TMPDIR=temporary)
        with open(folder / "draw.log", "w") as handle:
            return subprocess.run(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode


def drawn(cell, folder, *arguments):
    """Build a library cell with the generator's arguments into folder and extract it; returns its netlist"""
    if drawing([sys.executable, "-m", "jetsam.cell", cell, *arguments, "--build", str(folder)], folder) != 0:
        raise StudyError(f"{cell}: drawing failed; see {folder / 'draw.log'}")
    extract(folder, (cell,))
    return folder / "extracted" / f"{cell}.spice"


def prepare(case):
    """Draw and extract one case; returns its folder"""
    folder = RUNS / slug(case)
    if drawing([sys.executable, str(Path(__file__)), "--draw", case, "--folder", str(folder)], folder) != 0:
        raise StudyError(f"{case}: drawing failed; see {folder / 'draw.log'}")
    extract(folder, CELLS)
    return folder


def attempt(case):
    """The case's folder, or the error that stopped its drawing or extraction"""
    try:
        return prepare(case)
    except StudyError as error:
        return error


def deck(cell, corner, folder, loads):
    """Window instances into the block load, and the DC thresholds swept up and down"""
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    lines = [f"{cell} window at 625 MHz and DC thresholds, {corner}"]
    lines += [f".lib {MODELS}/models/{lib} {section}" for lib, section in zip(LIBS, setting["libs"])]
    lines += [f".temp {setting['temp']}", f".param vdd={vdd}", f".include {folder / 'extracted' / (cell + '.spice')}"]
    lines += [f".include {loads / 'extracted' / (name + '.spice')}" for name in LOAD_CELLS]
    lines += ["vdd vdd 0 {vdd}", "vlow low 0 0", "vhigh high 0 {vdd}"]
    for name, amplitude, offset in schmitt.WINDOW:
        lines += [f"vref_{name} ref_{name} 0 sin({vdd / 2 + offset:.4f} {amplitude / 2:.4f} {FREQUENCY:.6g} 0 0 -90)",
                  f"xdut_{name} ref_{name} y_{name} vdd 0 {cell}",
                  f"xs2d_{name} y_{name} s_{name} sn_{name} vdd 0 jd_s2d",
                  f"cs_{name} s_{name} 0 10f", f"csn_{name} sn_{name} 0 10f",
                  f"xflop_{name} q_{name} qn_{name} y_{name} low high vdd 0 sg13g2_dfrbp_1",
                  f"cy_{name} y_{name} 0 10f"]
    lines += ["vdc dc 0 0", f"xdc dc ydc vdd 0 {cell}", "cdc ydc 0 10f"]
    periods = schmitt.WINDOW_SKIP + schmitt.WINDOW_PERIODS + 0.5
    vectors = " ".join(f"v(ref_{name}) v(y_{name})" for name, _, _ in schmitt.WINDOW)
    lines += [".option itl4=500", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {periods / FREQUENCY:.6g} 0 5p", f"wrdata window.txt v(vdd) {vectors}",
              f"dc vdc 0 {vdd} 0.5m", "wrdata dc_up.txt v(dc) v(ydc)",
              f"dc vdc {vdd} 0 -0.5m", "wrdata dc_down.txt v(dc) v(ydc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold(path, half):
    """Sweep level at the one output crossing of half in a DC table, which may run downward"""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names, rows = lines[0], [[float(field) for field in fields] for fields in lines[1:]]
    sweep, output = [r[0] for r in rows], [r[names.index("v(ydc)")] for r in rows]
    found = crossings(list(range(len(sweep))), output, half)
    if len(found) != 1:
        raise MeasureError(f"{path.name}: the output crosses VDD/2 {len(found)} times")
    index = found[0][0]
    low = min(int(index), len(sweep) - 2)
    return sweep[low] + (sweep[low + 1] - sweep[low]) * (index - low)


def simulate(job):
    case, cell, corner, loads = job
    folder = RUNS / slug(case) / f"{cell}-{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(cell, corner, RUNS / slug(case), loads))
    with open(folder / "run.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        return job, {"error": f"ngspice failed; see {folder / 'run.log'}"}
    half = CORNERS[corner]["vdd"] / 2
    try:
        figures = schmitt.window(read_table(folder / "window.txt"), FREQUENCY)
        rise, fall = threshold(folder / "dc_up.txt", half), threshold(folder / "dc_down.txt", half)
    except MeasureError as error:
        return job, {"error": str(error)}
    figures.update({"vt_rise_mv": (rise - half) * 1e3, "vt_fall_mv": (fall - half) * 1e3,
                    "hyst_dc_mv": (rise - fall) * 1e3})
    return job, figures


def row(case, cell, corner, figures):
    if "error" in figures:
        return f"{case:32} {cell:15} {corner:3} error: {figures['error']}"
    points = []
    for name, _, _ in schmitt.WINDOW:
        if figures[f"win_{name}_toggles"]:
            points.append(f"{name} {figures[f'win_{name}_delay_rise_ps']:4.0f}/{figures[f'win_{name}_delay_fall_ps']:4.0f} "
                          f"{figures[f'win_{name}_duty_min']:.2f}-{figures[f'win_{name}_duty_max']:.2f}")
        else:
            points.append(f"{name} stuck")
    return (f"{case:32} {cell:15} {corner:3} VT+ {figures['vt_rise_mv']:+5.0f} VT- {figures['vt_fall_mv']:+5.0f} "
            f"hyst {figures['hyst_dc_mv']:4.0f} | " + " | ".join(points))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/study/schmitt_window.py")
    parser.add_argument("--draw", help=argparse.SUPPRESS)
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    args = parser.parse_args(argv)
    if args.draw:
        draw(args.draw, Path(args.folder))
        return 0

    cases = args.case or list(CASES)
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        raise StudyError(f"unknown cases {unknown}")
    name = run_name("schmitt-window")
    say(f"run {name}: {len(cases)} cases")

    # extract the load cells once, from the library's own build
    loads = RUNS / "loads"
    drawn("jd_s2d", loads)
    extract(loads, LOAD_CELLS)

    jobs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = {}
        for case, folder in zip(cases, pool.map(attempt, cases)):
            if isinstance(folder, StudyError):
                say(f"{case}: {folder}")
                results.update({(case, cell, corner): {"error": str(folder)} for cell in CELLS for corner in CORNERS})
                continue
            say(f"{case}: drawn and extracted in {folder.relative_to(ROOT)}")
            jobs += [(case, cell, corner, loads) for cell in CELLS for corner in CORNERS]
        for job, figures in pool.map(simulate, jobs):
            results[job[:3]] = figures
            say(row(*job[:3], figures))

    lines = [f"# generated by benches/study/schmitt_window.py, run {name}",
             "# extracted cells; REFIN at 625 MHz into jd_s2d (10 fF on each output), the kit flop's clock pin and "
             "10 fF; thresholds by DC sweeps up and down, in mV from VDD/2; per point delay rise/fall in ps and "
             "the least and greatest duty cycle; npn13G2 self-heating on"]
    lines += [row(*key, figures) for key, figures in results.items()]
    text = "\n".join(lines) + "\n"
    if args.case:
        print(text)
    else:
        OUTPUT.write_text(text)
        (RUNS / "figures.json").write_text(json.dumps({" / ".join(k): v for k, v in results.items()}, indent=1))
        say(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
