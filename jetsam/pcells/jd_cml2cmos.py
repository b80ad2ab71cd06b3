"""CML to CMOS converter generator"""

from jetsam import units
from jetsam.pcells import draw

IREF = 20e-6
TAIL_FINGER = 2.0
TAIL_LENGTH = 0.5
TAIL_FINGERS_MAX = 20
LENGTH = 0.13
PAIR_WIDTH_MIN = 2.0
PAIR_WIDTH_MAX = 16.0
LOAD_WIDTH = 0.5
CM_WIDTH = 1.0
SHIFTER_DROP_MAX = 0.6

# the amplifier pair and its pmos mirror are each half the shifter pair; the inverters are fixed
AMPLIFIER_SHARE = 0.5
INVERTERS = {"n3": 1.0, "p3": 2.0, "n4": 1.0, "p4": 2.0}


def check(params):
    """Parse and check a Cml2Cmos parameter set; returns the sizes the generator and the netlist use"""
    itail = units.parse(params.get("itail", "100u"), "itail")
    rload = units.parse(params.get("rload", "3k"), "rload")
    rcm = units.parse(params.get("rcm", "1.5k"), "rcm")
    width = units.parse(params.get("w", "8.0"), "w")

    # both tails: whole 2 um fingers of the 20 uA reference's 1:1 unit
    if itail <= 0:
        raise units.ParameterError(f"itail = {params.get('itail')} must be a positive current")
    tail = itail / IREF
    if abs(tail - round(tail)) > 1e-6:
        raise units.ParameterError(f"itail = {params.get('itail')} is not a whole multiple of the 20u reference")
    tail = round(tail)
    if tail > TAIL_FINGERS_MAX:
        raise units.ParameterError(f"itail = {params.get('itail')} needs more than {TAIL_FINGERS_MAX} tail fingers")

    # level shifter loads: the low level sits itail x (rload + rcm) below VDD
    if rload <= 0 or rcm <= 0:
        raise units.ParameterError("rload and rcm must be positive resistances")
    if itail * (rload + rcm) > SHIFTER_DROP_MAX + 1e-9:
        raise units.ParameterError(
            f"itail x (rload + rcm) = {itail * (rload + rcm):.3f} V takes the shifter's low level more than "
            f"{SHIFTER_DROP_MAX} V below VDD")
    l_load = draw.snap(draw.rppd_length(rload, LOAD_WIDTH))
    l_cm = draw.snap(draw.rppd_length(rcm, CM_WIDTH))
    for name, length in (("rload", l_load), ("rcm", l_cm)):
        if length < 0.5:
            raise units.ParameterError(f"{name} = {params.get(name)} needs an rppd shorter than the kit's 0.5 um minimum")

    # pairs and mirror
    if not PAIR_WIDTH_MIN <= width <= PAIR_WIDTH_MAX:
        raise units.ParameterError(f"w = {params.get('w')} um lies outside {PAIR_WIDTH_MIN} to {PAIR_WIDTH_MAX} um")
    sizes = {"itail": itail, "rload": rload, "rcm": rcm, "w": width, "l": LENGTH,
             "ng_tail": tail, "w_tail": draw.snap(TAIL_FINGER * tail), "l_tail": TAIL_LENGTH,
             "w_load": LOAD_WIDTH, "l_load": l_load, "w_cm": CM_WIDTH, "l_cm": l_cm}
    widths = {"shift": width, "amp": draw.snap(width * AMPLIFIER_SHARE), "mirror": draw.snap(width * AMPLIFIER_SHARE)}
    widths.update(INVERTERS)
    for device, total in widths.items():
        try:
            count, finger = draw.split_fingers(total, f"{device} width")
        except draw.DrawError as error:
            raise units.ParameterError(str(error)) from None
        sizes[f"w_{device}"] = draw.snap(count * finger)
        sizes[f"ng_{device}"] = count
        sizes[f"finger_{device}"] = finger
    return sizes


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    values = {"w_tail": f"{sizes['w_tail']}u", "l_tail": f"{sizes['l_tail']}u", "ng_tail": str(sizes["ng_tail"]),
              "l": f"{sizes['l']}u", "w_load": f"{sizes['w_load']}u", "l_load": f"{sizes['l_load']}u",
              "w_cm": f"{sizes['w_cm']}u", "l_cm": f"{sizes['l_cm']}u"}
    for device in ("shift", "amp", "mirror", *INVERTERS):
        values[f"w_{device}"] = f"{sizes[f'w_{device}']:g}u"
        values[f"ng_{device}"] = str(sizes[f"ng_{device}"])
    return values


def build(sketch, params):
    raise draw.DrawError("the jd_cml2cmos layout is not drawn yet")
