"""CMOS Schmitt trigger generator"""

import math
from dataclasses import dataclass

from jetsam import template, units
from jetsam.pcells import draw
from jetsam.pcells.jd_cml_latch import STRIP_OFFSET, VIA_EDGE, centre, comb, gate_contact, via_landing
from jetsam.pcells.jd_s2d import (ACTIV_SPACE, FAR, METAL2_SPACE, NEAR, NMOS_TOP, OUTPUT_TRACK, PMOS_Y,
                                  PSD_ENCLOSURE, STRIP_END, STRIP_PITCH, TRACK_HALF, track)

LENGTH = 0.13
WP_MIN = 4.0
WP_MAX = 24.0
WP_STEP = 0.1

# Keep every finger at 0.3 um or more, because the kit draws a narrower one off the 10 nm grid without contacts.
FINGER_MIN = 0.3

# Size the threshold control of thesis figure 6.1 for about 85 mV of hysteresis centred on VDD/2, with M2 at the
# widest single finger, because REFIN's window at 625 MHz needs the core's delay with small overdrive more than the
# thesis's wide hysteresis (benches/study/schmitt_window.py).
CORE = {"p1": 22.4, "p2": 4.0, "p3": 2.4, "n4": 20.0, "n5": 2.0, "n6": 2.0}

# pre-driver: X to XB, then XB to XD
PREDRIVER = {"pi": 3.0, "ni": 1.5, "pd": 8.0, "nd": 4.0}

FINGER_MAX = {"n": 2.0, "p": 4.0}


def output_width(params):
    """The output pmos width wp, checked against its range"""
    width = units.parse(params.get("wp", "16.0"), "wp")
    if not WP_MIN <= width <= WP_MAX:
        raise units.ParameterError(f"wp = {params.get('wp')} um lies outside {WP_MIN} to {WP_MAX} um")
    if abs(width / WP_STEP - round(width / WP_STEP)) > 1e-6:
        raise units.ParameterError(f"wp = {params.get('wp')} um is not a multiple of {WP_STEP} um")
    return width


def split(device, total):
    return draw.split_fingers(total, f"{device} width", finger_max=FINGER_MAX[device[0]], finger_min=FINGER_MIN)


def sized(widths, extra=None):
    """Sizes of every device of widths, with their finger splits"""
    sizes = {"l": LENGTH}
    sizes.update(extra or {})
    try:
        return draw.size_devices(sizes, {device: draw.snap(total) for device, total in widths.items()}, split)
    except draw.DrawError as error:
        raise units.ParameterError(str(error)) from None


def check(params):
    """Parse and check a SchmCmos parameter set; returns the sizes the generator and the netlist use"""
    wp = output_width(params)
    return sized(dict(CORE, **PREDRIVER, ps=wp, ns=wp / 2), {"wp": wp})


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    values = {"l": f"{sizes['l']}u"}
    for key in sizes:
        if key.startswith("w_"):
            device = key[2:]
            values[f"w_{device}"] = f"{sizes[key]:g}u"
            values[f"ng_{device}"] = str(sizes[f"ng_{device}"])
    return values


# Join N3 and N4 on Metal2 tracks this far inside their rows, so that N4 passes below the foot of the X riser.
INNER_TRACK = 0.65

# XB and XD gate contacts halfway between the rows
MIDDLE = round((PMOS_Y + NMOS_TOP) / 2, 3)

POLY_SPACE = 0.18
METAL1_SPACE = 0.18
PIN_HALF = template.PIN_WIDTH / 2


@dataclass
class Front:
    """Right end of the front's Activ, the A pin's track and the X, XB and XD risers"""

    right: float
    a: float
    x: float
    xb: float
    xd: float


def fingers(sizes, device):
    return sizes[f"ng_{device}"], sizes[f"finger_{device}"]


def alternate(count, first, second):
    """Strip nets of a row of count fingers, first on the end strips"""
    return [first if i % 2 == 0 else second for i in range(count + 1)]


def stand(sketch, name, x, sizes, device, nets):
    """A pmos row standing on PMOS_Y"""
    count, finger = fingers(sizes, device)
    return draw.Row(sketch, name, x, PMOS_Y, count, finger, sizes["l"], nets, pcell="pmos")


def hang(sketch, name, x, sizes, device, nets, count=None):
    """An nmos row hanging from NMOS_TOP; count overrides the device's own, for two devices in one row"""
    count = count or sizes[f"ng_{device}"]
    finger = sizes[f"finger_{device}"]
    return draw.Row(sketch, name, x, draw.snap(NMOS_TOP - finger), count, finger, sizes["l"], nets)


def span(count):
    return draw.row_span(count, STRIP_PITCH)


def to_rail(sketch, strips, up):
    """Run strips on Metal1 to the VDD rail, or down to the VSS rail"""
    for strip in strips:
        if up:
            sketch.box("Metal1", strip.left, strip.top - 0.05, strip.right, template.VDD_RAIL[0] + 0.1)
        else:
            sketch.box("Metal1", strip.left, template.VSS_RAIL[1] - 0.1, strip.right, strip.bottom + 0.05)


def join_gates(sketch, nmos, pmos):
    """Join the gates of an inverter straight across the gap between the rows"""
    for lower, upper in zip(nmos.gates, pmos.gates):
        if abs(lower.left - upper.left) > 1e-6:
            raise draw.DrawError(f"{nmos.device.name} and {pmos.device.name} gates do not line up")
        sketch.box("GatPoly", lower.left, lower.top - 0.01, lower.right, upper.bottom + 0.01)


def riser(sketch, x, nmos_strips, pmos_strips, pin=None):
    """Join drain strips of both rows on a vertical Metal2 riser at x, drawn as pin where one is named"""
    low, high = NMOS_TOP - OUTPUT_TRACK, PMOS_Y + OUTPUT_TRACK
    track(sketch, nmos_strips, low, -1, reach=x)
    track(sketch, pmos_strips, high, 1, reach=x)
    box = (x - PIN_HALF, low - TRACK_HALF, x + PIN_HALF, high + TRACK_HALF)
    if pin:
        sketch.pin("Metal2", pin, *box)
    else:
        sketch.box("Metal2", *box)


def contact_via(sketch, x, y):
    """Gate contact with a Via1 on it"""
    gate_contact(sketch, x, y)
    via_landing(sketch, x, y)


def draw_front(sketch, sizes, left):
    """Draw the threshold control (M1 to M6) and the pre-driver (MPI, MNI, MPD, MND) from x = left, the A pin
    included; returns a Front"""
    singles = all(sizes[f"ng_{device}"] == 1 for device in ("p2", "p3", "n5", "n6"))
    if not singles or sizes["finger_n5"] != sizes["finger_n6"]:
        raise draw.DrawError("M2, M3, M5 and M6 must be single fingers, M5 and M6 of one width")

    # place M3, M1 and M2 on N3, the X strip at the right end
    m3 = stand(sketch, "M3", draw.snap(left + PSD_ENCLOSURE[0]), sizes, "p3", (["VSS", "N3"], ["X"]))
    count = sizes["ng_p1"]
    m1 = stand(sketch, "M1", m3.activ.right + ACTIV_SPACE, sizes, "p1", (alternate(count, "VDD", "N3"), ["A"] * count))
    m2 = stand(sketch, "M2", m1.activ.right + ACTIV_SPACE, sizes, "p2", (["N3", "X"], ["A"]))
    x_x = centre(m2.strips_of("X")[0])

    # place M4 and the M5/M6 pair on N4, the pair's X strip under M2's
    pair_left = draw.snap(x_x - STRIP_END)
    count = sizes["ng_n4"]
    m4 = hang(sketch, "M4", draw.snap(pair_left - ACTIV_SPACE - span(count)), sizes, "n4",
              (alternate(count, "VSS", "N4"), ["A"] * count))
    pair = hang(sketch, "M5M6", pair_left, sizes, "n5", (["X", "N4", "VDD"], ["A", "X"]), count=2)

    # place the inverters right of M6's VDD line
    vdd_line = pair.strips_of("VDD")[0]
    x_inverter = draw.snap(max(pair.activ.right + ACTIV_SPACE, m2.activ.right + ACTIV_SPACE,
                               vdd_line.right + METAL1_SPACE - STRIP_OFFSET))
    count = sizes["ng_pi"]
    mpi = stand(sketch, "MPI", x_inverter, sizes, "pi", (alternate(count, "VDD", "XB"), ["X"] * count))
    mni = hang(sketch, "MNI", x_inverter, sizes, "ni", (alternate(count, "VSS", "XB"), ["X"] * count))
    x_driver = draw.snap(max(mpi.activ.right, mni.activ.right) + ACTIV_SPACE)
    count = sizes["ng_pd"]
    mpd = stand(sketch, "MPD", x_driver, sizes, "pd", (alternate(count, "VDD", "XD"), ["XB"] * count))
    mnd = hang(sketch, "MND", x_driver, sizes, "nd", (alternate(count, "VSS", "XD"), ["XB"] * count))
    pmos = (m3, m1, m2, mpi, mpd)

    # cover the pmos row with one pSD
    sketch.box("pSD", m3.activ.left - PSD_ENCLOSURE[0], PMOS_Y - PSD_ENCLOSURE[1],
               mpd.activ.right + PSD_ENCLOSURE[0], max(device.top for device in pmos) + PSD_ENCLOSURE[1])

    # run the sources to the rails, M3's drain down to VSS and M6's up to VDD
    to_rail(sketch, m1.strips_of("VDD") + mpi.strips_of("VDD") + mpd.strips_of("VDD") + [vdd_line], True)
    to_rail(sketch, m4.strips_of("VSS") + mni.strips_of("VSS") + mnd.strips_of("VSS") + m3.strips_of("VSS"), False)

    # join N3 and N4, and the drains on the X, XB and XD risers
    track(sketch, m3.strips_of("N3") + m1.strips_of("N3") + m2.strips_of("N3"), PMOS_Y + INNER_TRACK, 1)
    track(sketch, m4.strips_of("N4") + pair.strips_of("N4"), NMOS_TOP - INNER_TRACK, -1)
    x_xb = centre(mpi.strips_of("XB")[-1])
    xd_strips = mpd.strips_of("XD")
    x_xd = centre(xd_strips[len(xd_strips) // 2])
    riser(sketch, x_x, pair.strips_of("X"), m2.strips_of("X"))
    riser(sketch, x_xb, mni.strips_of("XB"), mpi.strips_of("XB"))
    riser(sketch, x_xd, mnd.strips_of("XD"), xd_strips)

    # put A on the pin track nearest the middle of the gates that M1 and M4 share
    low = max(m1.gates[0].left, m4.gates[0].left)
    high = min(m1.gates[-1].right, m4.gates[-1].right, x_x - PIN_HALF - METAL2_SPACE - VIA_EDGE)
    k = round(((low + high) / 2 - template.PIN_TRACK_OFFSET) / template.PITCH)
    x_a = template.pin_track_x(k)
    if not low <= x_a <= high:
        raise draw.DrawError(f"no pin track for A between x = {low} and {high} um")

    # comb A below the pmos and above the nmos, and contact both combs under the A pin
    comb(sketch, m1.gates + m2.gates, NEAR, PMOS_Y, False, reach=x_a)
    comb(sketch, m4.gates + pair.gates_of("A"), NEAR, NMOS_TOP, True, reach=x_a)
    y_n, y_p = NMOS_TOP + sum(NEAR) / 2, PMOS_Y - sum(NEAR) / 2
    contact_via(sketch, x_a, y_n)
    contact_via(sketch, x_a, y_p)
    sketch.pin("Metal2", "A", x_a - PIN_HALF, y_n - VIA_EDGE, x_a + PIN_HALF, y_p + VIA_EDGE)

    # comb X from M3 to MPI and on M6, contacted under the X riser
    comb(sketch, m3.gates + mpi.gates, FAR, PMOS_Y, False, reach=x_x)
    comb(sketch, pair.gates_of("X"), FAR, NMOS_TOP, True, reach=x_x)
    contact_via(sketch, x_x, NMOS_TOP + sum(FAR) / 2)
    contact_via(sketch, x_x, PMOS_Y - sum(FAR) / 2)

    # join the inverter gates, and take XB from its riser to MPD and MND
    join_gates(sketch, mni, mpi)
    join_gates(sketch, mnd, mpd)
    x_contact = draw.snap(mpi.gates[-1].right + POLY_SPACE + draw.CONT / 2 + draw.POLY_ENCLOSURE)
    half = draw.CONT / 2 + draw.POLY_ENCLOSURE
    sketch.box("GatPoly", x_contact - half, MIDDLE - half, mpd.gates[-1].right, MIDDLE + half)
    contact_via(sketch, x_contact, MIDDLE)

    right = max(mpd.activ.right, mnd.activ.right)
    return Front(right=right, a=x_a, x=x_x, xb=x_xb, xd=x_xd)


def link_xd(sketch, nmos_gates, pmos_gates, front):
    """Comb gates of both rows back to an XD contact in line with the front's Activ end, which clears MPD's last
    gate by the poly space, and wire it from the XD riser"""
    x_contact = front.right
    lower = comb(sketch, nmos_gates, NEAR, NMOS_TOP, True, reach=x_contact)
    upper = comb(sketch, pmos_gates, NEAR, PMOS_Y, False, reach=x_contact)
    half = draw.CONT / 2 + draw.POLY_ENCLOSURE
    sketch.box("GatPoly", x_contact - half, lower.bottom, x_contact + half, upper.top)
    contact_via(sketch, x_contact, MIDDLE)
    sketch.box("Metal2", front.xd - PIN_HALF, MIDDLE - PIN_HALF, x_contact + PIN_HALF, MIDDLE + PIN_HALF)
    return x_contact


def frame(sketch, right):
    """Draw the template around a cell whose devices end at x = right; returns the cell's width"""
    width = template.snap_width(right + template.SIDE_KEEPOUT)
    draw.outline(sketch, width, bias_pin=False)
    sketch.box("NWell", 0, template.NWELL_BAND[0], width, template.HEIGHT)
    draw.supplies(sketch, width)
    return width


def draw_output(sketch, sizes, front):
    """Draw the output inverter (MPS, MNS) right of the front, its gates on XD and its drains on the Y pin; returns
    the right end of what it drew"""

    # place the rows past the front
    x = draw.snap(front.right + ACTIV_SPACE)
    count = sizes["ng_ps"]
    mps = stand(sketch, "MPS", x, sizes, "ps", (alternate(count, "VDD", "Y"), ["XD"] * count))
    count = sizes["ng_ns"]
    mns = hang(sketch, "MNS", x, sizes, "ns", (alternate(count, "VSS", "Y"), ["XD"] * count))
    x_contact = link_xd(sketch, mns.gates, mps.gates, front)

    # run the sources to the rails
    to_rail(sketch, mps.strips_of("VDD"), True)
    to_rail(sketch, mns.strips_of("VSS"), False)

    # put Y on the pin track nearest the middle of the Y strips, clear of the XD wire
    strips = mps.strips_of("Y") + mns.strips_of("Y")
    middle = sum(centre(strip) for strip in strips) / len(strips)
    lowest = x_contact + VIA_EDGE + METAL2_SPACE + PIN_HALF
    k = max(round((middle - template.PIN_TRACK_OFFSET) / template.PITCH),
            math.ceil((lowest - template.PIN_TRACK_OFFSET) / template.PITCH - 1e-9))
    riser(sketch, template.pin_track_x(k), mns.strips_of("Y"), mps.strips_of("Y"), pin="Y")

    # cover MPS with pSD back to the front's
    sketch.box("pSD", front.right, PMOS_Y - PSD_ENCLOSURE[1], mps.activ.right + PSD_ENCLOSURE[0],
               mps.top + PSD_ENCLOSURE[1])
    return max(mns.activ.right, mps.activ.right + PSD_ENCLOSURE[0])


def build(sketch, params):
    sizes = check(params)
    front = draw_front(sketch, sizes, template.SIDE_KEEPOUT)
    sizes["width"] = frame(sketch, draw_output(sketch, sizes, front))
    return sizes
