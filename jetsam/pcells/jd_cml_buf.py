"""CML buffer generator"""

from jetsam import units
from jetsam.pcells import draw

IREF = 20e-6
TAIL_FINGER = 2.0
TAIL_LENGTH = 0.5
TAIL_FINGERS_MAX = 40
PAIR_LENGTH = 0.13
PAIR_WIDTH_MIN = 0.75
PAIR_WIDTH_MAX = 32.0
LOAD_WIDTH = 1.0
CM_WIDTH = 2.0
SWING_MAX = 0.6
# the clock low level, VDD less itail x (rcm + rload), must stay above the clock pair it drives
DROP_MAX = 0.8


def check(params):
    """Parse and check a CmlBuf parameter set; returns the sizes the generator and the netlist use"""
    itail = units.parse(params.get("itail", "200u"), "itail")
    rload = units.parse(params.get("rload", "1.5k"), "rload")
    width = units.parse(params.get("w", "12.0"), "w")
    rcm = units.parse(params.get("rcm", "600"), "rcm")

    # tail: whole 2 um fingers of the 20 uA reference's 1:1 unit
    if itail <= 0:
        raise units.ParameterError(f"itail = {params.get('itail')} must be a positive current")
    tail = itail / IREF
    if abs(tail - round(tail)) > 1e-6:
        raise units.ParameterError(f"itail = {params.get('itail')} is not a whole multiple of the 20u reference")
    tail = round(tail)
    if tail > TAIL_FINGERS_MAX:
        raise units.ParameterError(f"itail = {params.get('itail')} needs more than {TAIL_FINGERS_MAX} tail fingers")

    # pair: fingers of at most 2 um on the kit grid
    if not PAIR_WIDTH_MIN <= width <= PAIR_WIDTH_MAX:
        raise units.ParameterError(f"w = {params.get('w')} um lies outside {PAIR_WIDTH_MIN} to {PAIR_WIDTH_MAX} um")
    try:
        count, finger = draw.split_fingers(width, "w", finger_min=PAIR_WIDTH_MIN)
    except draw.DrawError as error:
        raise units.ParameterError(str(error)) from None

    # loads and the common-mode resistor
    if rload <= 0 or rcm <= 0:
        raise units.ParameterError("rload and rcm must be positive resistances")
    if itail * rload > SWING_MAX + 1e-9:
        raise units.ParameterError(
            f"itail x rload = {itail * rload:.3f} V exceeds the {SWING_MAX} V swing that a 1.2 V stack can hold")
    if itail * (rload + rcm) > DROP_MAX + 1e-9:
        raise units.ParameterError(
            f"itail x (rload + rcm) = {itail * (rload + rcm):.3f} V puts the low level more than {DROP_MAX} V below VDD")
    l_load = draw.snap(draw.rppd_length(rload, LOAD_WIDTH))
    l_cm = draw.snap(draw.rppd_length(rcm, CM_WIDTH))
    for name, length in (("rload", l_load), ("rcm", l_cm)):
        if length < 0.5:
            raise units.ParameterError(f"{name} = {params.get(name)} needs an rppd shorter than the kit's 0.5 um minimum")

    return {"itail": itail, "rload": rload, "rcm": rcm,
            "ng_tail": tail, "w_tail": draw.snap(TAIL_FINGER * tail), "l_tail": TAIL_LENGTH,
            "ng_pair": count, "w_pair": width, "finger": finger, "l_pair": PAIR_LENGTH,
            "w_load": LOAD_WIDTH, "l_load": l_load, "w_cm": CM_WIDTH, "l_cm": l_cm}


def netlist_values(sizes):
    """Placeholders of the schematic netlist with their values"""
    return {"w_tail": f"{sizes['w_tail']}u", "l_tail": f"{sizes['l_tail']}u", "ng_tail": str(sizes["ng_tail"]),
            "w_pair": f"{sizes['w_pair']:g}u", "l_pair": f"{sizes['l_pair']}u", "ng_pair": str(sizes["ng_pair"]),
            "w_load": f"{sizes['w_load']}u", "l_load": f"{sizes['l_load']}u",
            "w_cm": f"{sizes['w_cm']}u", "l_cm": f"{sizes['l_cm']}u"}


def build(sketch, params):
    raise draw.DrawError("the jd_cml_buf_x1 layout is not drawn yet")
