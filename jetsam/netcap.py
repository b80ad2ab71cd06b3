"""Wiring capacitance of an extracted netlist"""

import argparse
import re
import sys
from fractions import Fraction
from pathlib import Path

from jetsam import slices

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
# Read M as milli and MEG as mega, as SPICE does, and refuse unit letters after the scale (1fF).
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
CONTROLS = {".option", ".options", ".global", ".end"}
TERMINALS = {"r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "q": 3, "j": 3, "m": 4}
FEMTO = Fraction(10**15)
GROUND = "0"
CELLS_FOLDER = Path("build") / "extracted"

# the library's matching rule for differential outputs, with the pairs each cell's report lists
RULES = {
    "jd_cml_latch_x1": {"pair": ["Q:QN", "D:DN", "CK:CKN", "S1:S2"],
                        "mismatch_max": ["Q:QN:2"], "coupling_max": ["Q:QN:1"]},
    "jd_cml_buf_x1": {"pair": ["Y:YN", "A:AN"], "mismatch_max": ["Y:YN:2"], "coupling_max": ["Y:YN:1"]},
    "jd_cml2cmos": {"pair": ["B:BN", "A:AN"], "mismatch_max": ["B:BN:2"], "coupling_max": ["B:BN:1"]},
    "jd_s2d": {"pair": ["Y:YN"], "mismatch_max": ["Y:YN:2"], "coupling_max": ["Y:YN:1"]},
}


class NetcapError(ValueError):
    pass


# read one netlist

def farads(text):
    """A SPICE value as an exact fraction, with an optional scale factor"""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    number, scale = match.groups()
    return Fraction(number) * Fraction(10) ** SCALES.get((scale or "").lower(), 0)


def join_continuations(path, text):
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetcapError(f"{path}, line {number}: a continuation line opens the netlist")
            cards[-1] = (cards[-1][0], f"{cards[-1][1]} {line[1:]}")
        else:
            cards.append((number, line))
    return cards


def add_nets(names, found):
    """Keep the first spelling of each net, since SPICE folds case"""
    for net in found:
        names.setdefault(net.lower(), net)


def read_capacitor(where, fields):
    if len(fields) != 4:
        raise NetcapError(f"{where}: {fields[0]} has {len(fields) - 1} fields after its name, "
                          "a capacitor needs two nets and a value")
    try:
        value = farads(fields[3])
    except ValueError:
        raise NetcapError(f"{where}: {fields[0]} value {fields[3]!r} is not a number") from None
    if value < 0:
        raise NetcapError(f"{where}: {fields[0]} has a negative capacitance {fields[3]}")
    if fields[1].lower() == fields[2].lower():
        raise NetcapError(f"{where}: {fields[0]} has both terminals on net {fields[1]}")
    return fields[1].lower(), fields[2].lower(), value


def read_netlist(path):
    """Each net's total wiring capacitance and every capacitor, in farads, keyed by lower-case net name"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetcapError(f"{path}: cannot read the netlist ({error.strerror})") from None
    except UnicodeDecodeError:
        raise NetcapError(f"{path}: the netlist is not text") from None
    cards = join_continuations(path, text)
    if not cards:
        raise NetcapError(f"{path}: the netlist is empty")

    names, capacitors, place = {}, [], "before"
    for number, card in cards:
        fields = card.split()
        first = fields[0].lower()
        where = f"{path}, line {number}"

        # follow the one cell
        if first == ".subckt":
            if place != "before":
                raise NetcapError(f"{where}: a second .subckt; the netlist must hold exactly one flat cell")
            place = "inside"
            add_nets(names, fields[2:])
            continue
        if first == ".ends":
            if place != "inside":
                raise NetcapError(f"{where}: .ends without an open .subckt")
            place = "after"
            continue
        if first.startswith("."):
            if first not in CONTROLS:
                raise NetcapError(f"{where}: {fields[0]} is not read by this report")
            continue
        if place != "inside":
            raise NetcapError(f"{where}: {fields[0]} lies outside the .subckt")

        # read capacitors in full and other elements for their nets only
        if first.startswith("c"):
            capacitors.append(read_capacitor(where, fields))
            add_nets(names, fields[1:3])
        elif first.startswith("x"):
            add_nets(names, [field for field in fields[1:] if "=" not in field][:-1])
        elif first[0] in TERMINALS:
            add_nets(names, fields[1:1 + TERMINALS[first[0]]])

    if place == "before":
        raise NetcapError(f"{path}: no .subckt line")
    if place == "inside":
        raise NetcapError(f"{path}: the .subckt is not closed by .ends")

    names.pop(GROUND, None)
    totals = {net: Fraction(0) for net in names}
    for first, second, value in capacitors:
        for net in (first, second):
            if net != GROUND:
                totals[net] += value
    return names, totals, capacitors


# figures of a pair

def mismatch(first, second):
    """|A - B| / min(A, B) in percent"""
    if min(first, second) == 0:
        raise NetcapError("a net of the pair has no wiring capacitance, so its mismatch is undefined")
    return abs(first - second) / min(first, second) * 100


def coupling(capacitors, pair):
    return sum((value for first, second, value in capacitors if {first, second} == set(pair)), Fraction(0))


def parse_pair(text, names, fields=2):
    parts = text.split(":")
    if len(parts) != fields or not all(parts):
        raise NetcapError(f"{text!r} is not of the form {'A:B:LIMIT' if fields == 3 else 'A:B'}")
    for net in parts[:2]:
        if net == GROUND:
            raise NetcapError(f"{text}: the ground node 0 cannot be one side of a pair")
        if net.lower() not in names:
            raise NetcapError(f"{text}: no net {net} in the netlist")
    pair = tuple(net.lower() for net in parts[:2])
    if pair[0] == pair[1]:
        raise NetcapError(f"{text}: a pair needs two different nets")
    if fields == 2:
        return pair
    match = NUMBER.match(parts[2])
    if not match or match.group(2) or match.group(1).startswith("-"):
        raise NetcapError(f"{text}: limit {parts[2]!r} is not a plain number at or above zero")
    return pair, Fraction(match.group(1)), parts[2]


def report(path, rules):
    """Totals, pair figures and limit verdicts of a netlist under a cell's rules, in fF and percent"""
    names, totals, capacitors = read_netlist(path)
    pairs = [parse_pair(text, names) for text in rules["pair"]]
    found = {"total_fF": float(sum((value for _, _, value in capacitors), Fraction(0)) * FEMTO),
             "nets": {names[net]: float(totals[net] * FEMTO) for net in totals}, "pairs": [], "limits": []}
    for first, second in pairs:
        found["pairs"].append({"pair": f"{names[first]}:{names[second]}",
                               "first_fF": float(totals[first] * FEMTO), "second_fF": float(totals[second] * FEMTO),
                               "mismatch_pct": float(mismatch(totals[first], totals[second])),
                               "coupling_fF": float(coupling(capacitors, (first, second)) * FEMTO)})
    for kind in ("mismatch", "coupling"):
        for text in rules.get(f"{kind}_max", []):
            (first, second), limit, _ = parse_pair(text, names, fields=3)
            value = (mismatch(totals[first], totals[second]) if kind == "mismatch"
                     else coupling(capacitors, (first, second)) * FEMTO)
            found["limits"].append({"kind": kind, "pair": f"{names[first]}:{names[second]}", "value": float(value),
                                    "limit": float(limit), "verdict": "PASS" if value <= limit else "FAIL"})
    return found


# wiring that a slice adds to its cells

def femto_text(value):
    return f"{float(value * FEMTO):.6g}"


def ports_on(placed, net):
    """Ports of one placed cell on a slice net, matched without case"""
    return [port for port, found in placed.nets.items() if found.lower() == net.lower()]


def pair_cells(layout):
    """The library cells with a port on either line of some pair, in placement order"""
    lines = [net for pair in layout.pairs for net in pair]
    return list(dict.fromkeys(placed.cell for placed in layout.cells
                              if any(ports_on(placed, net) for net in lines)))


def read_cells(cell_paths, layout):
    """Each cell's netlist, read once however many times the slice places the cell"""
    # Read only the cells on a pair line: the others, such as the bias and the Schmitt trigger, are not extracted.
    netlists = {}
    for cell in pair_cells(layout):
        if cell not in cell_paths:
            raise NetcapError(f"{layout.name}: no extracted netlist given for cell {cell}")
        netlists[cell] = read_netlist(cell_paths[cell])
    return netlists


def cell_net(netlists, cell_paths, placed, port):
    net = port.lower()
    if net == GROUND or net not in netlists[placed.cell][0]:
        raise NetcapError(f"{cell_paths[placed.cell]}: no net {port} for port {port} of {placed.instance}")
    return net


def cell_figures(layout, netlists, cell_paths, pair):
    """The two lines' totals and their coupling, summed over the cells' own netlists"""
    figures = [Fraction(0), Fraction(0), Fraction(0)]
    for placed in layout.cells:
        ports = [[cell_net(netlists, cell_paths, placed, port) for port in ports_on(placed, line)] for line in pair]
        if not any(ports):
            continue
        totals, capacitors = netlists[placed.cell][1:]
        for side, found in enumerate(ports):
            figures[side] += sum((totals[net] for net in found), Fraction(0))
        figures[2] += sum((coupling(capacitors, (one, other)) for one in ports[0] for other in ports[1]), Fraction(0))
    return figures


def pair_mismatch(name, where, first, second):
    try:
        return mismatch(first, second)
    except NetcapError as error:
        raise NetcapError(f"{name}, {where}: {error}") from None


def slice_report(slice_path, cell_paths, layout):
    """Each pair's wiring in the slice, in its cells and added by the slice, in fF and percent, with the
    matching rule judged on the added wiring"""
    names, totals, capacitors = read_netlist(slice_path)
    netlists = read_cells(cell_paths, layout)

    found = []
    for pair in layout.pairs:
        name = ":".join(pair)
        for line in pair:
            if line.lower() == GROUND or line.lower() not in names:
                raise NetcapError(f"{slice_path}: no net {line} of pair {name} in the slice netlist")
        if pair[0].lower() == pair[1].lower():
            raise NetcapError(f"{layout.name}: pair {name} needs two different nets")

        # slice, cells and the difference, kept exact
        first, second = (line.lower() for line in pair)
        whole = [totals[first], totals[second], coupling(capacitors, (first, second))]
        own = cell_figures(layout, netlists, cell_paths, pair)
        for what, cells, total in zip((f"line {pair[0]}", f"line {pair[1]}", "coupling"), own, whole):
            if cells > total:
                raise NetcapError(f"{name}: {what} is {femto_text(cells)} fF in the cells but {femto_text(total)} fF "
                                  "in the slice, and the added wiring cannot be negative")
        added = [total - cells for total, cells in zip(whole, own)]
        whole_mismatch = pair_mismatch(name, "slice", *whole[:2])
        added_mismatch = pair_mismatch(name, "added wiring", *added[:2])

        # judge the added wiring
        limits = []
        for kind, value, limit in (("mismatch", added_mismatch, slices.MISMATCH_MAX),
                                   ("coupling", added[2] * FEMTO, slices.COUPLING_MAX)):
            limits.append({"kind": kind, "value": float(value), "limit": limit,
                           "verdict": "PASS" if value <= limit else "FAIL"})

        found.append({
            "pair": name, "lines": pair,
            "slice": {"first_fF": float(whole[0] * FEMTO), "second_fF": float(whole[1] * FEMTO),
                      "coupling_fF": float(whole[2] * FEMTO), "mismatch_pct": float(whole_mismatch)},
            "cells": {"first_fF": float(own[0] * FEMTO), "second_fF": float(own[1] * FEMTO),
                      "coupling_fF": float(own[2] * FEMTO)},
            "added": {"first_fF": float(added[0] * FEMTO), "second_fF": float(added[1] * FEMTO),
                      "coupling_fF": float(added[2] * FEMTO), "mismatch_pct": float(added_mismatch)},
            "limits": limits})
    return found


def slice_main(netlist, layout, folder):
    print(f"jetsam.netcap: reading slice {layout.name} from {netlist}")
    print(f"jetsam.netcap: reading cells {', '.join(pair_cells(layout))} from {folder}")
    try:
        found = slice_report(netlist, {placed.cell: folder / f"{placed.cell}.spice" for placed in layout.cells},
                             layout)
    except NetcapError as error:
        print(f"jetsam.netcap: {error}", file=sys.stderr)
        return 2

    # list each pair
    for row in found:
        figures = [row[part] for part in ("slice", "cells", "added")]
        print(f"{'pair ' + row['pair']:<24} {'slice':>10} {'cells':>10} {'added':>10}")
        for label, key in ((f"{row['lines'][0]} fF", "first_fF"), (f"{row['lines'][1]} fF", "second_fF")):
            print(f"{label:<24} " + " ".join(f"{part[key]:>10.3f}" for part in figures))
        print(f"{'mismatch %':<24} {figures[0]['mismatch_pct']:>10.2f} {'-':>10} {figures[2]['mismatch_pct']:>10.2f}")
        print(f"{'coupling fF':<24} " + " ".join(f"{part['coupling_fF']:>10.3f}" for part in figures))

    # judge the added wiring
    status = 0
    for row in found:
        for limit in row["limits"]:
            unit = "%" if limit["kind"] == "mismatch" else " fF"
            print(f"{limit['verdict']} {limit['kind']} {row['pair']} added wiring: {limit['value']:.6g}{unit} "
                  f"(at most {limit['limit']}{unit})")
            if limit["verdict"] == "FAIL":
                status = 1
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetsam.netcap",
                                     description="Wiring capacitance of each net in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--pair", action="append", default=[], metavar="A:B")
    parser.add_argument("--mismatch-max", action="append", default=[], metavar="A:B:PERCENT")
    parser.add_argument("--coupling-max", action="append", default=[], metavar="A:B:FF")
    parser.add_argument("--rules", choices=sorted(RULES), help="the pairs and limits of a library cell")
    parser.add_argument("--slice", choices=sorted(slices.SLICES),
                        help="report the wiring that a slice adds to its cells, with the netlist as the slice's")
    parser.add_argument("--cells", metavar="FOLDER", help=f"the cells' netlists as CELL.spice (default {CELLS_FOLDER})")
    try:
        options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code

    # slice mode, with its pairs and limits from the slice
    if options.slice:
        if options.pair or options.mismatch_max or options.coupling_max or options.rules:
            print("jetsam.netcap: --slice takes its pairs and limits from the slice, "
                  "not from --pair, --mismatch-max, --coupling-max or --rules", file=sys.stderr)
            return 2
        return slice_main(options.netlist, slices.SLICES[options.slice], Path(options.cells or CELLS_FOLDER))
    if options.cells:
        print("jetsam.netcap: --cells needs --slice", file=sys.stderr)
        return 2

    if options.rules:
        for key, given in RULES[options.rules].items():
            getattr(options, key).extend(given)

    print(f"jetsam.netcap: reading {options.netlist}")
    try:
        names, totals, capacitors = read_netlist(options.netlist)
        print(f"jetsam.netcap: {len(capacitors)} capacitors read on {len(totals)} nets")
        pairs = [parse_pair(text, names) for text in options.pair]
        limits = [(kind, text, *parse_pair(text, names, fields=3))
                  for kind, given in (("mismatch", options.mismatch_max), ("coupling", options.coupling_max))
                  for text in given]

        # figures kept exact, in fF and percent
        figures = {frozenset(pair): {"mismatch": mismatch(*(totals[net] for net in pair)),
                                     "coupling": coupling(capacitors, pair) * FEMTO} for pair in pairs}
        for kind, text, pair, _, _ in limits:
            if frozenset(pair) not in figures:
                raise NetcapError(f"--{kind}-max {text}: the pair is not given with --pair")
    except NetcapError as error:
        print(f"jetsam.netcap: {error}", file=sys.stderr)
        return 2

    # list every net, largest first
    print(f"{'net':<24} {'wiring fF':>10}")
    for net in sorted(totals, key=lambda net: (-totals[net], net)):
        print(f"{names[net]:<24} {float(totals[net] * FEMTO):>10.3f}")

    # list each pair
    if pairs:
        print(f"{'pair':<24} {'A fF':>10} {'B fF':>10} {'mismatch %':>11} {'coupling fF':>12}")
    for first, second in pairs:
        figure = figures[frozenset((first, second))]
        print(f"{names[first] + ':' + names[second]:<24} {float(totals[first] * FEMTO):>10.3f} "
              f"{float(totals[second] * FEMTO):>10.3f} {float(figure['mismatch']):>11.2f} "
              f"{float(figure['coupling']):>12.3f}")

    # judge each limit
    status = 0
    for kind, text, (first, second), limit, written in limits:
        value = figures[frozenset((first, second))][kind]
        unit = "%" if kind == "mismatch" else " fF"
        verdict = "PASS" if value <= limit else "FAIL"
        print(f"{verdict} {kind} {names[first]}:{names[second]}: {float(value):.6g}{unit} (at most {written}{unit})")
        if verdict == "FAIL":
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
