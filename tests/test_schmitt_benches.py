"""The Schmitt benches against the generators and the datasheet's max_capacitance"""

import re
from pathlib import Path

import pytest

from jetsam import schmitt, units
from jetsam.pcells import jd_schm_cmos

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("schm_bicmos", "schm_cmos")


def deck(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text()


@pytest.mark.parametrize("bench", BENCHES)
def test_largest_load_is_the_max_capacitance(bench):
    found = re.findall(r"^\.param cmax=(\S+)$", deck(bench), re.MULTILINE)
    print(f"{bench}: cmax {found}")
    assert len(found) == 1
    assert units.parse(found[0], "cmax") == pytest.approx(schmitt.MAX_CAPACITANCE_F, rel=1e-9, abs=0)


@pytest.mark.parametrize("bench", BENCHES)
def test_no_capacitor_above_the_max_capacitance(bench):
    for line in deck(bench).splitlines():
        words = line.split()
        if words and words[0].startswith("c") and len(words) == 4 and words[3] != "{cmax}":
            assert units.parse(words[3], words[0]) <= schmitt.MAX_CAPACITANCE_F * (1 + 1e-9), line


@pytest.mark.parametrize("bench", BENCHES)
def test_hand_ratios_and_lone_devices_follow_the_core(bench):
    text = deck(bench)
    core = jd_schm_cmos.CORE
    plus = re.search(r"let ratio_plus = sqrt\(([\d.]+) / ([\d.]+)\)", text)
    minus = re.search(r"let ratio_minus = sqrt\(([\d.]+) / ([\d.]+)\)", text)
    assert (float(plus[1]), float(plus[2])) == (core["n4"], core["n6"])
    assert (float(minus[1]), float(minus[2])) == (core["p1"], core["p3"])
    widths = dict(re.findall(r"^x(vtn|vtp) .* w=([\d.]+)u", text, re.MULTILINE))
    assert float(widths["vtn"]) == core["n6"] and float(widths["vtp"]) == core["p3"]

    # the current criterion is 100 nA x W/L of each lone device
    currents = dict(re.findall(r"meas dc (vtn|vtp)_v when (?:vtn|vtp)_i=(\S+)", text))
    assert float(currents["vtn"]) == pytest.approx(100e-9 * core["n6"] / 0.13, rel=1e-3)
    assert float(currents["vtp"]) == pytest.approx(100e-9 * core["p3"] / 0.13, rel=1e-3)


@pytest.mark.parametrize("bench", BENCHES)
def test_edges_ramp_in_30_ps(bench):
    assert re.search(r"^\.param tedge=30p$", deck(bench), re.MULTILINE)


@pytest.mark.parametrize("bench", BENCHES)
def test_triangle_takes_5_us_each_way(bench):
    assert re.search(r"^\.param tramp=5u$", deck(bench), re.MULTILINE)
