"""Tail-bias reference generator"""

import klayout.db as db

from jetsam import template, units
from jetsam.pcells import draw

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

    # diode and decoupling device in the lower row
    row = 1.60
    diode = sketch.device("diode", "nmos", 0.96, row, w=f"{sizes['wdiode']}u", l=f"{sizes['ldiode']}u", ng="1")
    cap = sketch.device("cap", "nmos", 2.52, row, w=f"{sizes['wcap']}u", l=f"{sizes['lcap']}u", ng="1")
    top = diode.activ.top

    # diode source and decap terminals to VSS
    for strip in diode.sources + cap.strips:
        sketch.box("Metal1", strip.left, template.VSS_RAIL[1] - 0.1, strip.right, strip.bottom + 0.1)

    # diode gate to its drain: the IREF node
    gate = diode.gates[0]
    contact_y = top + 0.33
    sketch.box("GatPoly", gate.left, top, gate.right, contact_y + 0.15)
    sketch.poly_contact(gate.center().x, contact_y)
    drain = diode.drains[0]
    sketch.box("Metal1", drain.left, drain.top - 0.1, drain.right, contact_y + 0.12)
    sketch.box("Metal1", gate.center().x, contact_y - 0.08, drain.right, contact_y + 0.12)

    # IREF up the pin track to the resistor's top head
    iref_x = template.pin_track_x(4)
    sketch.via1(iref_x, contact_y + 0.02)
    sketch.box("Metal1", drain.left, contact_y - 0.08, iref_x + 0.145, contact_y + 0.12)

    # filter resistor, VBN at the bottom head
    res_x = template.pin_track_x(7)
    res_y = 4.90
    resistor = sketch.device("rfilter", "rppd", res_x - sizes["rwidth"] / 2, res_y,
                             w=f"{sizes['rwidth']}u", l=f"{sizes['rlength']}u", b="0")
    bottom_head, top_head = sorted(resistor.heads, key=lambda b: b.bottom)
    head_y = top_head.center().y
    sketch.via1(iref_x, head_y)
    sketch.box("Metal1", iref_x - 0.145, top_head.bottom, top_head.right, top_head.top)
    sketch.box("Metal2", iref_x - template.PIN_WIDTH / 2, contact_y - 0.13, iref_x + template.PIN_WIDTH / 2, head_y + 0.15)
    sketch.pin("Metal2", "IREF", iref_x - template.PIN_WIDTH / 2, template.PIN_SPAN[0] + 1.5,
               iref_x + template.PIN_WIDTH / 2, template.PIN_SPAN[0] + 3.0)

    # decap gate to the bottom head
    cap_gate = cap.gates[0]
    sketch.box("GatPoly", cap_gate.left, top, cap_gate.right, contact_y + 0.15)
    sketch.poly_contact(res_x - 0.20, contact_y)
    sketch.box("Metal1", res_x - 0.33, contact_y - 0.08, res_x + 0.15, bottom_head.top)

    # bottom head down to the bias track
    sketch.via2(res_x, template.BIAS_TRACK_Y, horizontal=False)
    sketch.via1(res_x, bottom_head.center().y)
    sketch.box("Metal2", res_x - 0.13, template.BIAS_TRACK_Y - 0.15, res_x + 0.13, bottom_head.top + 0.02)

    draw.supplies(sketch, width)
    return sizes

