"""Tail-bias reference generator"""

from jetsam import template, units
from jetsam.pcells import draw
from jetsam.pcells.jd_cml_latch import PITCH_TAIL, TAIL_Y

RPPD_WIDTH = 0.5
RPPD_LENGTH_MAX = 8.0

DIODE_LENGTH = 0.5
DIODE_WIDTH = 2.0


def check(params):
    """Parse and check a Bias parameter set; returns the numbers the generator uses"""
    rfilter = units.parse(params.get("rfilter", "4k"), "rfilter")
    if rfilter <= 0:
        raise units.ParameterError(f"rfilter = {params.get('rfilter')} must be positive")
    length = draw.snap(draw.rppd_length(rfilter, RPPD_WIDTH))
    if length < 0.5:
        raise units.ParameterError(f"rfilter = {params.get('rfilter')} needs an rppd shorter than the kit's 0.5 um minimum")
    if length > RPPD_LENGTH_MAX:
        raise units.ParameterError(
            f"rfilter = {params.get('rfilter')} needs {length:.2f} um of rppd, more than the {RPPD_LENGTH_MAX} um the cell holds")
    return {"rfilter": rfilter, "rlength": length, "rwidth": RPPD_WIDTH,
            "wdiode": DIODE_WIDTH, "ldiode": DIODE_LENGTH, "wcap": 2.0, "lcap": 1.0}


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    return {"w_diode": f"{sizes['wdiode']}u", "l_diode": f"{sizes['ldiode']}u",
            "w_filter": f"{sizes['rwidth']}u", "l_filter": f"{sizes['rlength']}u",
            "w_cap": f"{sizes['wcap']}u", "l_cap": f"{sizes['lcap']}u"}


def build(sketch, params):
    sizes = check(params)
    width = 10 * template.PITCH
    draw.outline(sketch, width)

    # diode between two dummies, at the tail row's height, so that it sees what a tail finger sees
    x = draw.snap((width - draw.row_span(3, PITCH_TAIL)) / 2)
    nets = (["VSS", "VSS", "IREF", "IREF"], ["VSS", "IREF", "IREF"])
    row = draw.Row(sketch, "diode", x, TAIL_Y, 3, sizes["wdiode"], sizes["ldiode"], nets)
    outer_left, source, drain, outer_right = row.strips
    dummy_left, gate, dummy_right = row.gates
    top, bottom = row.top, row.bottom

    # source and the left dummy to VSS below the row
    tie_y = bottom - 0.33
    middle = (dummy_left.left + dummy_left.right) / 2
    sketch.box("GatPoly", dummy_left.left, tie_y, dummy_left.right, bottom)
    sketch.poly_contact(middle, tie_y)
    sketch.box("Metal1", outer_left.left, template.VSS_RAIL[1] - 0.1, source.right, tie_y + 0.08)
    for strip in (outer_left, source):
        sketch.box("Metal1", strip.left, template.VSS_RAIL[1] - 0.1, strip.right, strip.top)

    # gate, drain and the right dummy to IREF above the row
    iref_x = template.pin_track_x(4)
    contact_y = top + 0.35
    for poly in (gate, dummy_right):
        sketch.box("GatPoly", poly.left, top, poly.right, contact_y + 0.15)
        sketch.poly_contact((poly.left + poly.right) / 2, contact_y)
    for strip in (drain, outer_right):
        sketch.box("Metal1", strip.left, strip.top - 0.05, strip.right, contact_y + 0.08)
    sketch.box("Metal1", iref_x - 0.145, contact_y - 0.08, outer_right.right, contact_y + 0.08)

    # decoupling device above the diode, its terminals to VSS down the left side
    cap_y = draw.snap(contact_y + 0.75)
    cap = sketch.device("cap", "nmos", template.SIDE_KEEPOUT + 0.20, cap_y, w=f"{sizes['wcap']}u",
                        l=f"{sizes['lcap']}u", ng="1")
    rail_x = (template.SIDE_KEEPOUT, template.SIDE_KEEPOUT + 0.16)
    for strip in cap.strips:
        sketch.box("Metal1", min(strip.left, rail_x[0]), strip.top - 0.3, strip.right, strip.top)
    sketch.box("Metal1", rail_x[0], template.VSS_RAIL[1] - 0.1, rail_x[1], cap.activ.top)
    sketch.box("Metal1", rail_x[0], cap.activ.bottom, cap.strips[0].right, cap.activ.top)

    # filter resistor above the decap's gate contact, its bottom head VBN
    res_x = template.pin_track_x(7)
    res_y = draw.snap(cap_y + 0.20)
    resistor = sketch.device("rfilter", "rppd", res_x - sizes["rwidth"] / 2, res_y,
                             w=f"{sizes['rwidth']}u", l=f"{sizes['rlength']}u", b="0")
    bottom_head, top_head = sorted(resistor.heads, key=lambda b: b.bottom)

    # IREF up the pin track to the resistor's top head
    sketch.via1(iref_x, contact_y)
    head_y = top_head.center().y
    sketch.via1(iref_x, head_y)
    sketch.box("Metal1", iref_x - 0.145, top_head.bottom, top_head.right, top_head.top)
    sketch.box("Metal2", iref_x - template.PIN_WIDTH / 2, contact_y - 0.13, iref_x + template.PIN_WIDTH / 2,
               head_y + 0.15)
    sketch.pin("Metal2", "IREF", iref_x - template.PIN_WIDTH / 2, contact_y + 0.25,
               iref_x + template.PIN_WIDTH / 2, contact_y + 0.25 + template.PIN_MIN_HEIGHT)

    # decap gate, contacted under the decap, to the bottom head
    cap_gate = cap.gates[0]
    gate_y = cap_y - 0.33
    stub = cap_gate.left + 0.18
    sketch.box("GatPoly", cap_gate.left, gate_y - 0.15, cap_gate.left + 0.36, cap_y)
    sketch.poly_contact(stub, gate_y)
    sketch.box("Metal1", stub - 0.13, gate_y - 0.08, res_x + 0.13, gate_y + 0.08)
    sketch.box("Metal1", bottom_head.left, gate_y - 0.08, bottom_head.right, bottom_head.top)

    # bottom head down to the bias track
    sketch.via2(res_x, template.BIAS_TRACK_Y, horizontal=False)
    sketch.via1(res_x, bottom_head.center().y)
    sketch.box("Metal2", res_x - 0.13, template.BIAS_TRACK_Y - 0.15, res_x + 0.13, bottom_head.top + 0.02)

    draw.supplies(sketch, width)
    return sizes
