"""Datasheets from the records of jetsam.check runs"""

import argparse
import json
import sys
from pathlib import Path

from jetsam.cells import CELLS
from jetsam.check import BUDGETS, FIGURES, TRANSFER_BENCHES, CheckError, judge_budgets, sources
from jetsam.ports import PORTS
from jetsam.schmitt import MAX_CAPACITANCE_F, WINDOW

ROOT = Path(__file__).resolve().parents[1]
CORNER_WORDS = {"tt": "tt (1.20 V, 25 °C)", "ss": "ss (1.08 V, 125 °C)"}
CORNER_VDD = {"tt": 1.2, "ss": 1.08}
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
    "jd_s2d": (
        "jd_s2d turns a single-ended full-swing input into complementary full-swing outputs with matched delay, so "
        "that the Schmitt trigger can drive a differential CML buffer. An input inverter makes the complement of "
        "A. An output inverter turns it into Y, and an always-on transmission gate passes it to YN, so that Y and "
        "YN each pass one stage after the input inverter and their crossings stay within the s2d_skew row."),
    "jd_cml_buf_x1": (
        "jd_cml_buf_x1 is a CML buffer with a clock-level output. The pair steers the tail current, a 1:10 mirror "
        "of jd_bias on VBN, into one of two rppd loads. Both loads hang from VDD through a common-mode resistor "
        "RCM, which carries the whole tail current and so lowers both output levels by itail x rcm. It takes a "
        "data-level or a full-swing differential input and drives the clock inputs of the latches."),
    "jd_cml2cmos": (
        "jd_cml2cmos converts a data-level CML input to a full-swing CMOS output, after the level converter of "
        "the thesis A Design of a Full-Swing BiCMOS Schmitt Trigger Circuit, section 3.6, which restores a "
        "partial swing to the full supply. A CML level shifter (a pair with rppd loads hung from VDD through a "
        "common-mode resistor) moves the input's common mode down from VDD, so that the next nmos pair stays in "
        "saturation. That pair drives a pmos current mirror, whose output swings nearly rail to rail, and two "
        "inverters restore the full swing and drive Y. Both tails are mirrors of jd_bias on VBN."),
    "jd_schm_bicmos": (
        "jd_schm_bicmos is the non-inverting full-swing BiCMOS Schmitt trigger of the thesis A Design of a "
        "Full-Swing BiCMOS Schmitt Trigger Circuit, section 6.1, re-sized for npn13G2 and sg13_lv devices at "
        "1.2 V. It squares the sine reference REFIN. The threshold control (M1 to M6, thesis equations 6.1 to 6.4) "
        "sets both thresholds within about 50 mV of VDD/2, because REFIN is a 400 mV peak-to-peak sine about VDD/2 "
        "that must be squared at 625 MHz down to 300 mV peak to peak and 50 mV off centre. Its output X "
        "drives a pre-driver of two inverters (XB and XD). The output stage is the one of the architecture after "
        "design-review findings DR4 to DR6: Q1, an npn13G2 emitter follower from VDD to Y, has its base driven "
        "high by a pmos from XD and discharged into Y by an nmos, so that its reverse emitter-base voltage stays "
        "near zero. Q2, an npn13G2 from Y to VSS, has its base fed from VDD through a pmos from XB and "
        "discharged to VSS by an nmos. A pmos and an nmos shunt, both driven by XD, carry Y to the rails."),
    "jd_schm_cmos": (
        "jd_schm_cmos is the plain CMOS Schmitt trigger of the thesis A Design of a Full-Swing BiCMOS Schmitt "
        "Trigger Circuit, figure 6.1, drawn by the project as the baseline of jd_schm_bicmos. It has the same "
        "threshold control (M1 to M6) and the same two-inverter pre-driver, and an output inverter whose pmos is "
        "as wide as jd_schm_bicmos's pmos shunt and whose nmos is half that width. The two cells therefore differ "
        "only in the output stage, where jd_schm_bicmos adds the npn13G2 devices with their base switches and has "
        "an nmos shunt half as wide, so that their comparison shows what that stage gains and costs."),
}

LEVELS = {
    "jd_cml_latch_x1": {"D": "data", "DN": "data", "CK": "clock", "CKN": "clock", "Q": "data", "QN": "data"},
    "jd_s2d": {"A": "full swing", "Y": "full swing", "YN": "full swing"},
    "jd_cml_buf_x1": {"A": "data or full swing", "AN": "data or full swing", "Y": "clock", "YN": "clock"},
    "jd_cml2cmos": {"A": "data", "AN": "data", "Y": "full swing"},
    "jd_schm_bicmos": {"A": "sine or full swing", "Y": "full swing"},
    "jd_schm_cmos": {"A": "sine or full swing", "Y": "full swing"},
}

# quantities of the architecture's hand budget at the slow corner that are shown for comparison beside the
# judged ones (jetsam.check's BUDGETS): figure, quantity, budget, unit
COMPARED = {
    "jd_bias": [
        ("bias.itail_ua", "x1 tail current at 0.30 V drain", "200 µA (10 x IREF)", "µA"),
    ],
    "jd_cml_latch_x1": [
        ("latch_x1.q_high_v", "data output high", "1.08 V", "V"),
        ("latch_x1.q_low_v", "data output low", "0.78 V", "V"),
        ("latch_x1.tail_v", "tail node, lone latch, mean", "at least 0.27 V", "V"),
        ("latch_x1.itail_ua", "tail current (16 µm pairs, no layout)", "186 µA", "µA"),
        ("latch_x1.swing_settled_mv", "swing (16 µm pairs, no layout)", "273 mV", "mV"),
    ],
    "jd_s2d": [],
    "jd_cml_buf_x1": [
        ("chain.clock_high_v", "clock high level", "about 0.80 to 0.85 V", "V"),
        ("buf_x1.swing_settled_mv", "swing", "300 mV", "mV"),
    ],
    "jd_cml2cmos": [],
    "jd_schm_bicmos": [],
    "jd_schm_cmos": [],
}

# the kit's cells that each cell is compared with on its own bench: bench figures of the kit cell and of ours,
# and the kit cells whose areas add up
KIT = {
    "jd_s2d": {"cells": ("sg13g2_buf_2", "sg13g2_inv_2"),
               "words": "sg13g2_buf_2 for Y and sg13g2_inv_2 for YN, on the same input and the same load",
               "rows": [("skew between Y and YN", "s2d.skew_ps", "s2d.kit_skew_ps", "ps"),
                        ("delay, slowest edge (this cell to Y or YN, the kit to Y)", "s2d.delay_ps", "s2d.kit_delay_ps", "ps"),
                        ("supply current at 1 GHz", "s2d.supply_ua", "s2d.kit_supply_ua", "µA")]},
    "jd_cml_buf_x1": {"cells": ("sg13g2_buf_2", "sg13g2_inv_2"),
                      "words": ("sg13g2_buf_2 for Y and sg13g2_inv_2 for YN from a full-swing copy of the input, "
                                "clocking a second divider of the same kind"),
                      "rows": [("delay to Y, slower edge", "buf_x1.delay_ps", "buf_x1.kit_delay_ps", "ps"),
                               ("supply current at 1 GHz", "buf_x1.supply_ua", "buf_x1.kit_supply_ua", "µA")]},
    "jd_cml2cmos": {"cells": ("sg13g2_buf_1",),
                    "words": "sg13g2_buf_1 from a full-swing copy of the input, on the same load",
                    "rows": [("delay to Y, slower edge", "cml2cmos.delay_ps", "cml2cmos.kit_delay_ps", "ps"),
                             ("supply current at 1 GHz", "cml2cmos.supply_ua", "cml2cmos.kit_supply_ua", "µA")]},
}
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# the BiCMOS Schmitt trigger against its CMOS baseline: bench of each cell, loads and their figure suffixes
BASELINE = {"jd_schm_bicmos": ("schm_bicmos", "jd_schm_cmos", "schm_cmos")}
BASELINE_LOADS = (("block load", "_blk", None), ("0.5 pF", "", 0.5e-12),
                  (f"{MAX_CAPACITANCE_F * 1e12:g} pF, the max_capacitance", "_cmax", MAX_CAPACITANCE_F))
REFIN_HZ = 156.25e6


def mos_rating(bench):
    """The lv rating row of a bench that prints mos_terminal_max_v"""
    return (f"{bench}.mos_terminal_max_v", "largest voltage between two terminals of any MOS device", 1.32, "V",
            "lv rating")


# device limits of the architecture that a bench reads: cell, figure, quantity, limit, unit, source
DEVICE_LIMITS = {
    "jd_schm_bicmos": [
        ("schm_bicmos.vce_max_v", "largest npn13G2 collector-emitter voltage", 1.4, "V", "BVCEO"),
        ("schm_bicmos.veb_rev_max_v", "largest npn13G2 reverse emitter-base voltage", 1.0, "V", "BVEBO"),
        ("schm_bicmos.ic_edge_blk_ma", "npn13G2 collector current per emitter, edges into the block load", 3.5,
         "mA", "ICMAX"),
        ("schm_bicmos.ic_edge05_ma", "npn13G2 collector current per emitter, edges into 0.5 pF", 3.5, "mA", "ICMAX"),
        ("schm_bicmos.ic_edge_cmax_ma", "npn13G2 collector current per emitter, edges into the max_capacitance",
         3.5, "mA", "ICMAX"),
        ("schm_bicmos.ic_max_ma", "npn13G2 collector current per emitter, every transient", 3.5, "mA", "ICMAX"),
        mos_rating("schm_bicmos"),
        ("schm_bicmos.node_max_v", "largest voltage on Y, B1 or B2", 1.32, "V", "lv rating at ff"),
    ],
    "jd_schm_cmos": [mos_rating("schm_cmos")],
    "jd_s2d": [mos_rating("s2d")],
    "jd_cml_buf_x1": [mos_rating("buf_x1")],
    "jd_cml2cmos": [mos_rating("cml2cmos")],
}


# the conditions under which each cell's device limits are read
LIMIT_CONDITIONS = {
    "jd_schm_bicmos": "with 0-to-VDD input edges of 30 ps, loads up to the max_capacitance and the npn13G2 "
                      "self-heating on.",
    "jd_schm_cmos": "with 0-to-VDD input edges of 30 ps and loads up to the max_capacitance.",
    "jd_s2d": "with 0-to-VDD input edges of 30 ps as well as the bench's own 50 ps edges.",
    "jd_cml_buf_x1": "with a full-swing input ramping in 30 ps as well as the bench's data-level input.",
    "jd_cml2cmos": "with its input at data level and its output at full swing.",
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
        lines.append(f"| {name} | {direction.lower()} | {use.lower()} | {LEVELS.get(cell, {}).get(name, '')} |")
    return lines


def fingers(count):
    return f"{count} finger{'' if count == 1 else 's'}"


def device_row(sizes, device, words, kind):
    return (f"| {words}, {kind} | {fingers(sizes[f'ng_{device}'])} of {sizes[f'finger_{device}']:g} µm by "
            f"{sizes['l']:g} µm ({sizes[f'w_{device}']:g} µm) |")


def sizes_table(record):
    sizes = record["sizes"]
    if record["cell"] == "jd_s2d":
        return ["| Device | Size |", "|---|---|",
                device_row(sizes, "n1", "Input inverter", "sg13_lv_nmos"),
                device_row(sizes, "p1", "Input inverter", "sg13_lv_pmos"),
                device_row(sizes, "n2", "Output inverter to Y", "sg13_lv_nmos"),
                device_row(sizes, "p2", "Output inverter to Y", "sg13_lv_pmos"),
                device_row(sizes, "nt", "Transmission gate to YN", "sg13_lv_nmos"),
                device_row(sizes, "pt", "Transmission gate to YN", "sg13_lv_pmos")]
    if record["cell"] in ("jd_schm_bicmos", "jd_schm_cmos"):
        rows = [("p1", "M1, threshold control", "sg13_lv_pmos"), ("p2", "M2, threshold control", "sg13_lv_pmos"),
                ("p3", "M3, feedback", "sg13_lv_pmos"), ("n4", "M4, threshold control", "sg13_lv_nmos"),
                ("n5", "M5, threshold control", "sg13_lv_nmos"), ("n6", "M6, feedback", "sg13_lv_nmos"),
                ("pi", "MPI, pre-driver X to XB", "sg13_lv_pmos"), ("ni", "MNI, pre-driver X to XB", "sg13_lv_nmos"),
                ("pd", "MPD, pre-driver XB to XD", "sg13_lv_pmos"), ("nd", "MND, pre-driver XB to XD", "sg13_lv_nmos"),
                ("ps", "MPS, output pmos", "sg13_lv_pmos"), ("ns", "MNS, output nmos", "sg13_lv_nmos")]
        if record["cell"] == "jd_schm_bicmos":
            rows += [("pb1", "MPB1, drives Q1's base", "sg13_lv_pmos"),
                     ("nb1", "MNB1, discharges Q1's base into Y", "sg13_lv_nmos"),
                     ("pb2", "MPB2, feeds Q2's base", "sg13_lv_pmos"),
                     ("nb2", "MNB2, discharges Q2's base", "sg13_lv_nmos")]
        lines = ["| Device | Size |", "|---|---|"] + [device_row(sizes, *row) for row in rows]
        if record["cell"] == "jd_schm_bicmos":
            lines += [f"| Q1 and Q2, npn13G2 | each {sizes['nx']} emitter{'' if sizes['nx'] == 1 else 's'} "
                      "of 0.07 µm by 0.9 µm |"]
        return lines
    if record["cell"] == "jd_cml2cmos":
        return ["| Device | Size |", "|---|---|",
                f"| Tails MT1 and MT2, sg13_lv_nmos | each {fingers(sizes['ng_tail'])} of "
                f"{sizes['w_tail'] / sizes['ng_tail']:g} µm by {sizes['l_tail']:g} µm |",
                device_row(sizes, "shift", "Level shifter pair, each device", "sg13_lv_nmos"),
                f"| Level shifter loads, rppd | {sizes['w_load']:g} µm wide, {sizes['l_load']:g} µm long |",
                f"| Level shifter common-mode resistor, rppd | {sizes['w_cm']:g} µm wide, {sizes['l_cm']:g} µm long |",
                device_row(sizes, "amp", "Amplifier pair, each device", "sg13_lv_nmos"),
                device_row(sizes, "mirror", "Mirror, each device", "sg13_lv_pmos"),
                device_row(sizes, "n3", "First inverter", "sg13_lv_nmos"),
                device_row(sizes, "p3", "First inverter", "sg13_lv_pmos"),
                device_row(sizes, "n4", "Output inverter", "sg13_lv_nmos"),
                device_row(sizes, "p4", "Output inverter", "sg13_lv_pmos")]
    if record["cell"] == "jd_cml_buf_x1":
        return ["| Device | Size |", "|---|---|",
                f"| Tail, sg13_lv_nmos | {fingers(sizes['ng_tail'])} of {sizes['w_tail'] / sizes['ng_tail']:g} µm "
                f"by {sizes['l_tail']:g} µm |",
                f"| Pair, sg13_lv_nmos | each device {fingers(sizes['ng_pair'])} of {sizes['finger']:g} µm by "
                f"{sizes['l_pair']:g} µm ({sizes['w_pair']:g} µm) |",
                f"| Loads, rppd | {sizes['w_load']:g} µm wide, {sizes['l_load']:g} µm long |",
                f"| Common-mode resistor, rppd | {sizes['w_cm']:g} µm wide, {sizes['l_cm']:g} µm long |"]
    if record["cell"] == "jd_bias":
        return ["| Device | Size |", "|---|---|",
                f"| Diode, sg13_lv_nmos | one finger, {sizes['wdiode']:g} µm by {sizes['ldiode']:g} µm |",
                f"| Filter, rppd | {sizes['rwidth']:g} µm wide, {sizes['rlength']:g} µm long |",
                f"| Decoupling, sg13_lv_nmos | {sizes['wcap']:g} µm by {sizes['lcap']:g} µm |"]
    return ["| Device | Size |", "|---|---|",
            f"| Tail, sg13_lv_nmos | {fingers(sizes['ng_tail'])} of {sizes['w_tail'] / sizes['ng_tail']:g} µm "
            f"by {sizes['l_tail']:g} µm |",
            f"| Data and hold pairs, sg13_lv_nmos | each device {fingers(sizes['ng_pair'])} of "
            f"{sizes['finger']:g} µm by {sizes['l_pair']:g} µm ({sizes['w_pair']:g} µm) |",
            f"| Clock pair, sg13_lv_nmos | each device {fingers(sizes['ng_clock'])} of "
            f"{sizes['clock_finger']:g} µm by {sizes['l_pair']:g} µm ({sizes['w_clock']:g} µm) |",
            f"| Loads, rppd | {sizes['w_load']:g} µm wide, {sizes['l_load']:g} µm long |"]


LAYOUT = {
    "jd_bias": (
        "The diode is the middle finger of a three-finger row at the height and finger pitch of the latch's tail "
        "row, between two dummy fingers tied off to VSS and to IREF, so that it sees the diffusion and poly that "
        "an inner tail finger sees. The decoupling device and the rppd filter sit above it."),
    "jd_cml_latch_x1": (
        "The data and hold pairs share one row of fingers in the order MD, MH1, MH2, MDN, repeated, so that MD "
        "and MH1 share each QN drain and MH2 and MDN each Q drain, and every pair is interleaved along the row. "
        "The clock pair lies under it with twice the fingers of one switching device, in the order MCK, MCKN, "
        "MCKN, MCK, which is common-centroid for an even finger count, and its S1 and S2 strips line up with "
        "those of the data row. The tail lies under the clock pair, centred on the same axis. Every row ends in "
        "dummy fingers tied to the strip beside them. S1 and S2 each run on one Metal2 track over each of the two rows, "
        "with two Via1 or more on every branch that carries tail current. The QN half of the cell is the Q half "
        "turned half a turn about the centre of the data row: Q collects its drains and MH1 gates above the row, "
        "QN below it, and each reaches its load by a riser at its own end of the row."),
    "jd_s2d": (
        "The pmos devices stand in one row in the NWell over the nmos row, with the gate combs in the gap between "
        "them. From left to right lie the input inverter, the output inverter to Y and the transmission gate to "
        "YN, whose gates are tied to VDD and VSS by Metal1 lines at the right. The drains of Y and of YN join on "
        "Metal2 tracks over the rows and rise to their pins on adjacent tracks, with their strips set back "
        "equally from the risers. The cell has no tail, so the Metal3 bias track crosses it without a pin, to "
        "carry VBN through a slice."),
    "jd_cml_buf_x1": (
        "The tail row is the latch's, at the same height and pitch. The pair lies above it in one row with a "
        "dummy at each end, MA and MAN drains alternating between shared T sources, so that the row turned half "
        "a turn swaps the two devices. Metal1 plates on T lie under and over the row, so that the Y and YN "
        "tracks see the same T metal. Y runs on a Metal2 track along the top of the row and YN along the bottom, "
        "each to a riser at its own end of the row, and the loads R1 and R2 are mirror images about the cell's "
        "axis with RCM centred under the VDD rail and a CM bar over both outer heads. The Y riser runs a little "
        "below the YN track, by a measured trim, to give both outputs the same wiring capacitance."),
    "jd_cml2cmos": (
        "The two tails sit side by side on the latch's tail row. The level shifter takes the left half of the "
        "cell: its pair is one interleaved row with dummies, which turned half a turn swaps B and BN, and its "
        "loads and RCM lie above it, left-aligned, so that one Metal1 bar joins the CM heads. The amplifier pair "
        "takes the right half with the pmos mirror directly above it strip for strip, and the two inverters sit "
        "beside them under the NWell. BN's load lies below B's, which brings B and BN within the matching rule."),
    "jd_schm_cmos": (
        "The pmos devices stand in one row in the NWell over the nmos row, with the gate combs of A and X in the "
        "gap between them. From left to right lie M3, M1 and M2 over M4 and the two-finger M5 and M6, then the "
        "pre-driver inverters and the output inverter. N3 and N4 join on Metal2 tracks over their rows, and X, XB "
        "and XD rise on Metal2 between the devices. Y is the output inverter's Metal2 riser. The cell has no tail, "
        "so the Metal3 bias track crosses it without a pin, to carry VBN through a slice."),
    "jd_schm_bicmos": (
        "The threshold control and the pre-driver are drawn as in jd_schm_cmos. To their right stand MPB1, MPS "
        "and MPB2 in the NWell over MNB1, MNS and MNB2, each pair on its own Metal2 riser (B1, Y and B2), and "
        "then Q1 and Q2 in the lower part of the cell. Each npn13G2 keeps the kit's substrate ring, whose lower "
        "arm lies on the ptap strip under VSS, and Q2 shares a ring arm with Q1 and is turned half a turn. The Y "
        "pin lies on Q1's emitter bar, a Metal2 strap joins it to Q2's collector, and Q2's emitter is tied to "
        "VSS by metal through the far ring arm. Every nmos stays 1.21 µm from the npn13G2 devices' TRANS layer, as "
        "the kit's rules require. The Metal3 bias track crosses the cell without a pin."),
}


def wiring_lines(record):
    wiring = record.get("wiring")
    if not wiring:
        return []
    lines = ["| Pair | First | Second | Apart | Between |", "|---|---|---|---|---|"]
    for pair in wiring["pairs"]:
        lines.append(f"| {pair['pair']} | {pair['first_fF']:.3f} fF | {pair['second_fF']:.3f} fF | "
                     f"{pair['mismatch_pct']:.2f} % | {pair['coupling_fF']:.3f} fF |")
    lines.append("")
    for limit in wiring["limits"]:
        words = "apart by" if limit["kind"] == "mismatch" else "coupled by"
        figure_unit = "%" if limit["kind"] == "mismatch" else " fF"
        lines.append(f"- {limit['pair']} {words} {limit['value']:.3g}{figure_unit}, at most "
                     f"{limit['limit']:g}{figure_unit}: {'met' if limit['verdict'] == 'PASS' else 'not met'}.")
    lines.append(f"- {wiring['crosscheck']['verdict']}, {wiring['crosscheck']['text']}.")
    return lines


def rows_table(record):
    lines = ["| Row | Figure | tt | ss | Limit | Status |", "|---|---|---|---|---|---|"]
    by_row = {}
    for row in record["rows"]:
        by_row.setdefault(row["row"], {})[row["corner"]] = row
    for name, corners in by_row.items():
        first = next(iter(corners.values()))
        statuses = {row["status"] for row in corners.values()}
        status = "stretch" if statuses == {"stretch"} else "met" if statuses == {"met"} else "not met"
        values = [f"{number(corners[c]['value'])} {unit(first['unit'])}" if c in corners else "-" for c in ("tt", "ss")]
        lines.append(f"| {name} | {first['figure']} | {values[0]} | {values[1]} | {first['limit']} | {status} |")
    return lines


def figures_table(record):
    bench_figures = [(f"{bench}.{name}", meaning, unit(u)) for bench in FIGURES for name, meaning, u in FIGURES[bench]]
    lines = ["| Figure | Meaning | tt | ss | Unit |", "|---|---|---|---|---|"]
    for key, meaning, u in bench_figures:
        # leave REFIN's window points to their own table
        if ".win_" in key and not key.endswith(("win_duty_min", "win_duty_max")):
            continue
        if key in record["figures"]["tt"]:
            lines.append(f"| {key} | {meaning} | {number(record['figures']['tt'][key])} | "
                         f"{number(record['figures']['ss'].get(key))} | {u} |")
    return lines


def budget_words(least, most, figure_unit):
    if least is not None and most is not None:
        return f"{least:g} to {most:g} {figure_unit}".rstrip()
    words = f"at least {least:g} {figure_unit}" if least is not None else f"at most {most:g} {figure_unit}"
    return words.rstrip()


def budget_table(record):
    lines = ["| Quantity | Corner | Budget | Measured | Against the budget |", "|---|---|---|---|---|"]
    misses = []

    # judged quantities, each of which the cell's benches must measure
    benches = CELLS[record["cell"]].benches
    for figure_name, corner, *_ in BUDGETS:
        if figure_name.split(".")[0] in benches and figure_name not in record["figures"][corner]:
            raise DatasheetError(f"the run record has no figure {figure_name} at {corner}")
    try:
        judged = judge_budgets(record["figures"], set())
    except CheckError as error:
        raise DatasheetError(str(error)) from None
    for budget in judged:
        if budget["figure"].split(".")[0] not in benches:
            continue
        figure_unit = "V" if budget["figure"].endswith("_v") else ""
        words = budget_words(budget["least"], budget["most"], figure_unit)
        if budget["status"] != "met":
            misses.append(f"{budget['meaning']} is {number(budget['value'])} {figure_unit}".rstrip() +
                          f" at {budget['corner']} against a budget of {words}")
        measured = f"{number(budget['value'])} {figure_unit}".rstrip()
        lines.append(f"| {budget['meaning']} | {budget['corner']} | {words} | {measured} ({budget['figure']}) | "
                     f"{budget['status']} |")

    # quantities shown for comparison
    for key, quantity, budget, figure_unit in COMPARED[record["cell"]]:
        value = record["figures"]["ss"].get(key)
        if value is None:
            raise DatasheetError(f"the run record has no figure {key} at ss")
        lines.append(f"| {quantity} | ss | {budget} | {number(value)} {figure_unit} ({key}) | for comparison |")
    return lines if len(lines) > 2 else [], misses


def kit_area(cells):
    """Sum of the kit cells' areas in um2, from the kit's LEF"""
    import os
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the kit cells' areas cannot be read")
    path = Path(root) / KIT_LEF
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the kit's LEF ({error.strerror})") from None
    total = 0.0
    for cell in cells:
        block = text.split(f"MACRO {cell}\n", 1)
        if len(block) != 2 or "SIZE" not in block[1].split("END", 1)[0]:
            raise DatasheetError(f"{path}: no SIZE for {cell}")
        words = block[1].split("SIZE", 1)[1].split()
        total += float(words[0]) * float(words[2])
    return total


def kit_table(record):
    compared = KIT.get(record["cell"])
    if not compared:
        return []
    lines = [f"The kit's cells are {compared['words']}, on the same extracted bench and at the same corners "
             f"(run {record['run']}).", "",
             "| Quantity | Corner | This cell | Kit cells |", "|---|---|---|---|"]
    for quantity, ours, theirs, figure_unit in compared["rows"]:
        for corner in ("tt", "ss"):
            found = record["figures"][corner]
            if ours not in found or theirs not in found:
                raise DatasheetError(f"the run record has no figure {ours} or {theirs} at {corner}")
            lines.append(f"| {quantity} | {corner} | {number(found[ours])} {figure_unit} | "
                         f"{number(found[theirs])} {figure_unit} |")
    if record["area_um2"] is not None:
        lines.append(f"| area | - | {record['area_um2']:.2f} µm² | {kit_area(compared['cells']):.2f} µm² |")
    return lines


def device_limits(record):
    """Rows of the device-limit table and the limits exceeded"""
    lines = ["| Quantity | Limit | tt | ss | Within the limit |", "|---|---|---|---|---|"]
    exceeded = []
    for key, quantity, limit, figure_unit, source in DEVICE_LIMITS.get(record["cell"], []):
        values = [record["figures"][corner].get(key) for corner in ("tt", "ss")]
        if None in values:
            raise DatasheetError(f"the run record has no figure {key} at both corners")
        over = [corner for corner, value in zip(("tt", "ss"), values) if value > limit]
        exceeded += [f"The {quantity} is {number(value)} {figure_unit} at {corner} against {limit:g} {figure_unit} "
                     f"({source})" for corner, value in zip(("tt", "ss"), values) if value > limit]
        lines.append(f"| {quantity} | {limit:g} {figure_unit} ({source}) | {number(values[0])} {figure_unit} | "
                     f"{number(values[1])} {figure_unit} | {'no, at ' + ' and '.join(over) if over else 'yes'} |")
    return lines, exceeded


def baseline_rows(record, baseline):
    """Delay and supply current of the cell and its baseline at each load and corner, with their ratio and, for a
    stated capacitance, the supply current that charging it to VDD once per cycle takes"""
    ours, name, theirs = BASELINE[record["cell"]]
    rows = []
    for corner in ("tt", "ss"):
        mine, base = record["figures"][corner], baseline["figures"][corner]
        vdd = CORNER_VDD[corner]
        for load, suffix, capacitance in BASELINE_LOADS:
            for quantity, figure_name, figure_unit in (
                    ("delay, Y rising", f"delay{suffix}_rise_ps", "ps"),
                    ("delay, Y falling", f"delay{suffix}_fall_ps", "ps"),
                    ("supply current, REFIN at 156.25 MHz", f"supply{suffix}_ua", "µA")):
                first, second = mine.get(f"{ours}.{figure_name}"), base.get(f"{theirs}.{figure_name}")
                if first is None or second is None or second <= 0:
                    raise DatasheetError(f"the run records have no figure {figure_name} of both cells at {corner}")
                charge = None
                if quantity.startswith("supply") and capacitance is not None:
                    charge = capacitance * vdd * REFIN_HZ * 1e6
                rows.append((corner, load, quantity, first, second, figure_unit, charge))
    return rows


def short_swing(value, charge):
    return " (below C x VDD x f, so the swing did not complete)" if charge is not None and value < charge else ""


def baseline_section(record, baseline):
    ours, name, _ = BASELINE[record["cell"]]
    if baseline["cell"] != name:
        raise DatasheetError(f"the baseline run measures {baseline['cell']}, not {name}")
    rows = baseline_rows(record, baseline)
    lines = [f"{record['cell']} and its baseline {name} are measured by their own benches on the same loads and "
             f"inputs (runs {record['run']} and {baseline['run']}), up to the max_capacitance of "
             f"{MAX_CAPACITANCE_F * 1e12:g} pF. The block load is jd_s2d's input, the kit flop's clock pin and "
             "10 fF. A ratio below 1 favours the cell. A supply current below C x VDD x f of its load marks a "
             "swing that did not complete.", "",
             f"| Corner | Load | Quantity | {record['cell']} | {name} | Ratio |", "|---|---|---|---|---|---|"]
    for corner, load, quantity, first, second, figure_unit, charge in rows:
        lines.append(f"| {corner} | {load} | {quantity} | {number(first)} {figure_unit}"
                     f"{short_swing(first, charge)} | {number(second)} {figure_unit}{short_swing(second, charge)} | "
                     f"{first / second:.2f} |")
    if record["area_um2"] is not None and baseline["area_um2"] is not None:
        lines.append(f"| - | - | area | {record['area_um2']:.2f} µm² | {baseline['area_um2']:.2f} µm² | "
                     f"{record['area_um2'] / baseline['area_um2']:.2f} |")

    # where the npn13G2 devices help and where they do not
    def edges(faster):
        found = [f"{quantity.split(', ')[1]} into the {load} at {corner} (ratio {first / second:.2f})"
                 if load == "block load" else
                 f"{quantity.split(', ')[1]} into {load.split(',')[0]} at {corner} (ratio {first / second:.2f})"
                 for corner, load, quantity, first, second, _, _ in rows
                 if quantity.startswith("delay") and (first < second) == faster]
        return ", ".join(found) if found else "none"

    sizes = record["sizes"]
    lines += ["", "At 1.2 V the pull-up Q1 lifts Y only to about VDD less one VBE, so the rising edge past VDD/2 is "
              "carried by the pmos shunt, while Q2 carries the falling edge down to its saturation voltage "
              "(design-review finding DR6). The nmos shunt of this cell is a quarter of wp, against half of it in "
              f"the baseline, and Q2's base is fed by a {sizes['w_pb2']:g} µm pmos.", "",
              f"- The npn13G2 devices shorten these edges: {edges(True)}.",
              f"- They do not shorten these: {edges(False)}."]

    # Q2's base feed explains extra supply current only up to the cell's own current with Y held low
    for corner in ("tt", "ss"):
        idle = record["figures"][corner].get(f"{ours}.idd_low_ua")
        if idle is None:
            raise DatasheetError(f"the run record has no figure {ours}.idd_low_ua at {corner}")
        extra = [(load, first - second) for row_corner, load, quantity, first, second, _, _ in rows
                 if row_corner == corner and quantity.startswith("supply") and first > second]
        if not extra:
            continue
        words = ", ".join(f"{number(more)} µA into the {load.split(',')[0]}" if load == "block load" else
                          f"{number(more)} µA into {load.split(',')[0]}" for load, more in extra)
        lines.append(f"- At {corner} the cell draws more supply current than its baseline ({words}). Q2's base, fed "
                     f"from VDD while Y is low, accounts for at most {number(idle)} µA of it, the cell's current "
                     "with A held low.")
        unexplained = [(load, more - idle) for load, more in extra if more > idle]
        if unexplained:
            lines.append("  The rest (" + ", ".join(f"{number(rest)} µA into the {load.split(',')[0]}"
                                                   for load, rest in unexplained) +
                         ") is not explained by these figures.")
    return lines


def window_section(record):
    """Toggle verdict, delays and duty cycle at each point of REFIN's window, at both corners"""
    bench = {"jd_schm_bicmos": "schm_bicmos", "jd_schm_cmos": "schm_cmos"}[record["cell"]]
    lines = ["| REFIN at 625 MHz | Corner | Toggles | REFIN to Y rising | REFIN to Y falling | Duty cycle |",
             "|---|---|---|---|---|---|"]
    for name, amplitude, offset in WINDOW:
        point = f"{amplitude * 1e3:.0f} mV about VDD/2" + (f" {'+' if offset > 0 else '-'} {abs(offset) * 1e3:.0f} mV"
                                                          if offset else "")
        for corner in ("tt", "ss"):
            found = record["figures"][corner]
            toggles = found.get(f"{bench}.win_{name}_toggles")
            if toggles is None:
                raise DatasheetError(f"the run record has no window figure for {name} at {corner}")
            if toggles:
                lines.append(f"| {point} | {corner} | yes | {number(found[f'{bench}.win_{name}_delay_rise_ps'])} ps | "
                             f"{number(found[f'{bench}.win_{name}_delay_fall_ps'])} ps | "
                             f"{found[f'{bench}.win_{name}_duty_min']:.2f} to "
                             f"{found[f'{bench}.win_{name}_duty_max']:.2f} |")
            else:
                lines.append(f"| {point} | {corner} | no | - | - | - |")
    return lines


def transfer_plot(record, path):
    """Y against A over the slow triangle at both corners, as a PNG"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    benches = [bench for bench in CELLS[record["cell"]].benches if bench in TRANSFER_BENCHES]
    if not benches:
        raise DatasheetError(f"{record['cell']} has no bench with a transfer curve")
    bench = benches[0]
    curves = record.get("curves", {})
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, colour in (("tt", "tab:blue"), ("ss", "tab:red")):
        halves = curves.get(corner, {}).get(bench)
        if not halves or not halves.get("rise") or not halves.get("fall"):
            pyplot.close(figure)
            raise DatasheetError(f"the run record has no transfer curve of {bench} at {corner}")
        for half, style in (("rise", "-"), ("fall", "--")):
            a, y = zip(*halves[half])
            words = "A rising" if half == "rise" else "A falling"
            axes.plot(a, y, style, color=colour, linewidth=1.2, label=f"{CORNER_WORDS[corner]}, {words}")
    axes.set_xlabel("A (V)")
    axes.set_ylabel("Y (V)")
    axes.set_title(f"{record['cell']}, slow triangle, run {record['run']}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None,
                                                 "Description": f"Generated by python -m jetsam.datasheet from "
                                                                f"{record['run']}; do not edit."})
    pyplot.close(figure)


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
        if row["status"] not in ("met", "stretch"):
            found.append(f"Row {row['row']} is {row['status']} at {row['corner']}: {number(row['value'])} "
                         f"{unit(row['unit'])} against {row['limit']}.")
    for item in record["checks"]:
        if item["status"] not in ("pass", "n/a"):
            found.append(f"Check {item['check']} fails for {item['name']}: {item['text']}.")
    for corner in ("tt", "ss"):
        for result in record["crosschecks"].get(corner, []):
            if result["verdict"] not in ("PASS", "NOTE"):
                found.append(f"Cross-check at {corner} fails: {result['text']}.")
    wiring = record.get("wiring") or {"limits": [], "crosscheck": {"verdict": "PASS"}}
    for limit in wiring["limits"]:
        if limit["verdict"] != "PASS":
            found.append(f"The wiring {limit['kind']} of {limit['pair']} is {limit['value']:.3g} against at most "
                         f"{limit['limit']:g}.")
    if wiring["crosscheck"]["verdict"] != "PASS":
        found.append(f"Cross-check fails: {wiring['crosscheck']['text']}.")
    return found


def render(record, side=None, baseline=None, plot=None):
    cell = record["cell"]
    runs = [other["run"] for other in (side, baseline) if other]
    out = [f"<!-- Generated by python -m jetsam.datasheet from {record['run']}"
           f"{''.join(' and ' + run for run in runs)}; do not edit. -->", f"# {cell}", "", FUNCTION[cell], ""]

    out += ["## Ports", ""] + ports_table(cell) + [""]
    out += ["## Parameters", "",
            f"The library cell is built from `{record['parameter_set']}`, which sizes both the layout and the "
            "schematic netlist.", ""] + sizes_table(record) + [""]
    if cell in ("jd_schm_bicmos", "jd_schm_cmos"):
        out += [f"The cell's max_capacitance is {MAX_CAPACITANCE_F * 1e12:g} pF: no bench offers a larger load, and "
                "the comparison with the baseline runs up to it. It is set by jd_schm_bicmos's npn13G2 collector "
                "current at ff against ICMAX, and the baseline shares it.", ""]
    if record["area_um2"] is not None:
        out += [f"The cell is {record['area_um2']:.2f} µm² (15.12 µm high), from run {record['run']}.", ""]
    out += ["## Layout", "", LAYOUT[cell], ""]

    out += ["## Measured after extraction", "", run_line(record),
            f"The corners are {CORNER_WORDS['tt']} and {CORNER_WORDS['ss']}.", ""]
    out += ["### Specification rows", ""] + rows_table(record) + [""]
    if cell in ("jd_schm_bicmos", "jd_schm_cmos"):
        out += ["### REFIN's window at 625 MHz", "",
                "Each point of REFIN's window drives the cell into its block load (jd_s2d's input, the kit flop's "
                "clock pin and 10 fF). Delays run from REFIN's crossing of VDD/2 to Y's, the duty cycle is Y's high "
                f"time over each period, from run {record['run']}. A sine 50 mV off VDD/2 spends 42% or 58% of its "
                "period above VDD/2, so those two points start that far from 50%.", ""] + window_section(record) + [""]
    out += ["### Bench figures", ""] + figures_table(record) + [""]
    if cell == "jd_cml_latch_x1":
        out += ["The swing row reads half the peak-to-peak of V(Q) - V(QN) in each output half-period, which "
                "cancels the common kick of both outputs at each clock edge. It still holds the data input's "
                "feedthrough while the latch holds, so it reads above the settled swing, which is given beside it.",
                "The stack headroom is each conducting device's drain-source voltage less the saturation voltage "
                "(the model's VDSsat) of a one-finger replica held at the same node voltages, at the end of the "
                "transparent and hold phases for both data values.", ""]

    wiring = wiring_lines(record)
    if wiring:
        out += ["### Wiring", "",
                "Wiring capacitance of each net is the sum of every capacitor of the extracted netlist on it, "
                f"to ground and to other nets (jetsam.netcap), from run {record['run']}.", ""] + wiring + [""]

    lines, misses = budget_table(record)
    if lines:
        out += ["## Against the hand budget", "",
                "The architecture budgets the stack at the slow corner (jetsam-divider architecture, section Signal "
                f"levels and headroom). Run {record['run']} gives:", ""] + lines + [""]
    kit = kit_table(record)
    if kit:
        out += ["## Against the kit's cells", ""] + kit + [""]
    limits, exceeded = device_limits(record)
    if len(limits) > 2:
        out += ["### Device limits", "",
                f"The architecture's device limits, against the largest values over every transient of run "
                f"{record['run']}, {LIMIT_CONDITIONS[cell]} The ff, sf and fs corners are judged by make corners, "
                "and signoff/pending holds each miss there.", ""] + limits + [""]
    if plot:
        out += ["### Transfer curve", "", f"Y against A over the slow triangle, from run {record['run']}.", "",
                f"![Transfer curve of {cell}]({plot})", ""]
    if cell in BASELINE:
        if baseline is None:
            raise DatasheetError(f"the datasheet of {cell} needs the run of {BASELINE[cell][1]}")
        out += [f"## Against {BASELINE[cell][1]}", ""] + baseline_section(record, baseline) + [""]

    out += ["## Cross-checks", "", f"Each figure is compared with a hand value or a second method, from run "
            f"{record['run']}.", ""] + crosscheck_lines(record) + [""]
    out += ["## Sign-off checks of the cell", "", f"From run {record['run']}:", ""] + checks_lines(record) + [""]

    found = unmet(record) + [f"The {miss}." for miss in misses] + [f"{line}." for line in device_limits(record)[1]]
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
    parser.add_argument("--baseline", help="record.json of the baseline cell's run, for a cell compared with one")
    parser.add_argument("--plot", help="PNG of the transfer curve to write beside the datasheet")
    parser.add_argument("--out", required=True, help="the datasheet to write")
    args = parser.parse_args(argv)
    try:
        record = load(args.record)
        side = load(args.side) if args.side else None
        baseline = load(args.baseline) if args.baseline else None
        if side and side["cell"] != record["cell"]:
            raise DatasheetError(f"the side run measures {side['cell']}, not {record['cell']}")
        plot = Path(args.plot) if args.plot else None
        text = render(record, side, baseline, plot.name if plot else None)
        if plot:
            transfer_plot(record, plot)
    except DatasheetError as error:
        print(f"jetsam.datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"jetsam.datasheet: wrote {args.out} from {record['run']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
