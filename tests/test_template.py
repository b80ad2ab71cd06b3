"""Template numbers against the template table"""

import pytest

from jetsam import template

# the template table of the README, one row each
TABLE = [
    ("HEIGHT", 15.12),
    ("PITCH", 0.48),
    ("VSS_RAIL", (0.00, 0.90)),
    ("VDD_RAIL", (14.22, 15.12)),
    ("NWELL_BAND", (8.40, 15.12)),
    ("BIAS_TRACK_LAYER", "Metal3"),
    ("BIAS_TRACK_Y", 2.52),
    ("BIAS_TRACK_WIDTH", 0.30),
    ("BIAS_TRACK", (2.37, 2.67)),
    ("PIN_LAYER", "Metal2"),
    ("PIN_TRACK_OFFSET", 0.24),
    ("PIN_SPAN", (3.0, 12.0)),
    ("PIN_MIN_HEIGHT", 1.0),
    ("SIDE_KEEPOUT", 0.48),
    ("SHADOW_LAYER", "Metal3"),
    ("STACK_GAP_MAX", 4.8),
    ("SLICE_METAL3", (3.78, 12.60)),
    ("CELL_METALS", ("Metal1", "Metal2", "Metal3")),
]


@pytest.mark.parametrize("name, value", TABLE)
def test_template_number(name, value):
    print(f"template.{name} = {getattr(template, name)!r}, table {value!r}")
    if isinstance(value, str) or isinstance(value, tuple) and isinstance(value[0], str):
        assert getattr(template, name) == value
    else:
        assert getattr(template, name) == pytest.approx(value)


def test_bias_track_is_metal3_track_six():
    print("bias track centre on Metal3 track 6 at the 0.42 um pitch")
    assert template.BIAS_TRACK_Y == pytest.approx(6 * 0.42)
