"""Parameter limits of the CML chain cells"""

import pytest

from jetsam import units
from jetsam.pcells import jd_cml2cmos, jd_cml_buf, jd_s2d


# jd_s2d: one width sets every device

def test_s2d_default_sizes():
    sizes = jd_s2d.check({})
    print(sizes)
    assert (sizes["w_n1"], sizes["w_p1"], sizes["w_n2"], sizes["w_p2"], sizes["w_nt"], sizes["w_pt"]) == \
        pytest.approx((3.0, 6.0, 2.0, 4.0, 0.8, 2.0))


@pytest.mark.parametrize("width, legal", [("0.495", False), ("0.5", True), ("8.0", True), ("8.005", False)])
def test_s2d_width_limits(width, legal):
    if legal:
        assert jd_s2d.check({"w": width})["w"] == pytest.approx(float(width))
    else:
        with pytest.raises(units.ParameterError, match="outside"):
            jd_s2d.check({"w": width})


def test_s2d_bad_width_text():
    with pytest.raises(units.ParameterError, match="not a number"):
        jd_s2d.check({"w": "two"})


# jd_cml_buf_x1: tail, pair, loads and the common-mode resistor

def buffer(**params):
    return jd_cml_buf.check(params)


def test_buffer_default_sizes():
    sizes = buffer()
    print(sizes)
    assert (sizes["ng_tail"], sizes["ng_pair"], sizes["l_load"], sizes["l_cm"]) == (10, 6, pytest.approx(5.535),
                                                                                     pytest.approx(4.36))


@pytest.mark.parametrize("itail, legal", [("800u", True), ("820u", False), ("210u", False), ("0", False)])
def test_buffer_tail_limits(itail, legal):
    rload = "0.5k" if legal else "1k"
    if legal:
        assert buffer(itail=itail, rload=rload, rcm="100")["ng_tail"] == 40
    else:
        with pytest.raises(units.ParameterError):
            buffer(itail=itail, rload=rload)


@pytest.mark.parametrize("rload, legal", [("3k", True), ("3.01k", False)])
def test_buffer_swing_limit(rload, legal):
    if legal:
        assert buffer(rload=rload, rcm="1k")["rload"] == pytest.approx(3000)
    else:
        with pytest.raises(units.ParameterError, match="swing"):
            buffer(rload=rload, rcm="1k")


@pytest.mark.parametrize("rcm, legal", [("2.5k", True), ("2.51k", False)])
def test_buffer_low_level_limit(rcm, legal):
    if legal:
        assert buffer(rcm=rcm)["rcm"] == pytest.approx(2500)
    else:
        with pytest.raises(units.ParameterError, match="below VDD"):
            buffer(rcm=rcm)


@pytest.mark.parametrize("rcm, legal", [("100", True), ("99", False)])
def test_buffer_common_mode_resistor_least_length(rcm, legal):
    if legal:
        assert buffer(rcm=rcm)["l_cm"] >= 0.5
    else:
        with pytest.raises(units.ParameterError, match="0.5 um minimum"):
            buffer(rcm=rcm)


@pytest.mark.parametrize("width, legal", [("0.745", False), ("0.75", True), ("32", True), ("32.005", False)])
def test_buffer_pair_limits(width, legal):
    if legal:
        assert buffer(w=width)["w_pair"] == pytest.approx(float(width))
    else:
        with pytest.raises(units.ParameterError, match="outside"):
            buffer(w=width)


# jd_cml2cmos: both tails, the shifter's drop and the pair

def converter(**params):
    return jd_cml2cmos.check(params)


def test_converter_default_sizes():
    sizes = converter()
    print(sizes)
    assert (sizes["ng_tail"], sizes["w_shift"], sizes["w_amp"], sizes["w_mirror"]) == (5, 8.0, 4.0, 4.0)


@pytest.mark.parametrize("itail, legal", [("400u", True), ("420u", False), ("110u", False), ("-100u", False)])
def test_converter_tail_limits(itail, legal):
    if legal:
        assert converter(itail=itail, rload="0.75k", rcm="0.5k")["ng_tail"] == 20
    else:
        with pytest.raises(units.ParameterError):
            converter(itail=itail, rload="0.75k", rcm="0.5k")


@pytest.mark.parametrize("rcm, legal", [("3k", True), ("3.01k", False)])
def test_converter_shifter_drop_limit(rcm, legal):
    if legal:
        assert converter(rcm=rcm)["rcm"] == pytest.approx(3000)
    else:
        with pytest.raises(units.ParameterError, match="below VDD"):
            converter(rcm=rcm)


@pytest.mark.parametrize("width, legal", [("1.995", False), ("2.0", True), ("16.0", True), ("16.005", False)])
def test_converter_pair_limits(width, legal):
    if legal:
        assert converter(w=width)["w_shift"] == pytest.approx(float(width))
    else:
        with pytest.raises(units.ParameterError, match="outside"):
            converter(w=width)
