"""Parameter limits of the Schmitt-trigger cells"""

import pytest

from jetsam import units
from jetsam.pcells import jd_schm_bicmos, jd_schm_cmos


def test_cmos_default_sizes():
    sizes = jd_schm_cmos.check({})
    print(sizes)
    assert (sizes["w_p1"], sizes["w_p2"], sizes["w_p3"], sizes["w_n4"], sizes["w_n5"], sizes["w_n6"]) == pytest.approx(
        (22.4, 4.0, 2.4, 20.0, 2.0, 2.0))
    assert (sizes["w_ps"], sizes["w_ns"]) == pytest.approx((16.0, 8.0))


def test_bicmos_default_sizes():
    sizes = jd_schm_bicmos.check({})
    print(sizes)
    assert (sizes["w_ps"], sizes["w_ns"], sizes["w_pb2"], sizes["nx"]) == (pytest.approx(16.0), pytest.approx(4.0),
                                                                          pytest.approx(0.5), 4)
    assert jd_schm_bicmos.netlist_values(sizes)["nx"] == "4"


@pytest.mark.parametrize("generator", [jd_schm_cmos, jd_schm_bicmos], ids=["cmos", "bicmos"])
@pytest.mark.parametrize("width, legal", [("3.9", False), ("4.0", True), ("24.0", True), ("24.1", False)])
def test_output_width_limits(generator, width, legal):
    if legal:
        assert generator.check({"wp": width})["w_ps"] == pytest.approx(float(width))
    else:
        with pytest.raises(units.ParameterError, match="outside"):
            generator.check({"wp": width})


@pytest.mark.parametrize("width", ["16.05", "4.03"])
def test_output_width_off_step(width):
    with pytest.raises(units.ParameterError, match="multiple of 0.1"):
        jd_schm_cmos.check({"wp": width})


def test_output_width_garbled():
    with pytest.raises(units.ParameterError, match="not a number"):
        jd_schm_cmos.check({"wp": "wide"})


def test_every_finger_has_contacts():
    # every legal width splits into fingers of 0.3 um or more
    for tenths in range(40, 241):
        for generator in (jd_schm_cmos, jd_schm_bicmos):
            sizes = generator.check({"wp": f"{tenths / 10:.1f}"})
            fingers = [value for key, value in sizes.items() if key.startswith("finger_")]
            assert min(fingers) >= 0.3 - 1e-9, (tenths, sizes)
    print("wp from 4.0 to 24.0 um: every finger at least 0.3 um")


@pytest.mark.parametrize("count, legal", [("0", False), ("1", True), ("4", True), ("5", False), ("2.0", False),
                                          ("two", False)])
def test_emitter_count_limits(count, legal):
    if legal:
        assert jd_schm_bicmos.check({"nx": count})["nx"] == int(count)
    else:
        with pytest.raises(units.ParameterError, match="whole count"):
            jd_schm_bicmos.check({"nx": count})


def test_emitter_count_must_be_text():
    with pytest.raises(units.ParameterError, match="string"):
        jd_schm_bicmos.check({"nx": 2})
