"""Parameter values written as strings"""

import math
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*(meg|[fpnumkg])?\s*$", re.IGNORECASE)


class ParameterError(ValueError):
    pass


def parse(text, what):
    """A SPICE-style value such as 200u, 1.5k or 12.0"""
    if not isinstance(text, str):
        raise ParameterError(f"{what} must be given as a string, not {text!r}")
    match = NUMBER.match(text)
    if not match:
        raise ParameterError(f"{what} = {text!r} is not a number (examples: 200u, 1.5k, 12.0)")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    value *= SCALE.get(suffix, 1.0)
    if not math.isfinite(value):
        raise ParameterError(f"{what} = {text!r} is not finite")
    return value

