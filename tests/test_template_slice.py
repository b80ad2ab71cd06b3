"""Template rules of a slice, which alone may use the slice interconnect"""

import subprocess
import sys
from pathlib import Path

import pytest

from jetsam import template, template_check
from jetsam.pcells import draw
from test_template_check import WIDE, Cell, failed, findings

ROOT = Path(__file__).resolve().parents[1]

# a Metal3 stub, Via3 and Metal4 trunk as a slice draws them
STUB_X = template.pin_track_x(5)


def interconnect(cell, low=5.0, high=8.0, metal3=True, metal4=True):
    if metal3:
        cell.sketch.box("Metal3", STUB_X - 0.105, low, STUB_X + 0.105, high)
    if metal4:
        cell.sketch.square("Via3", STUB_X, high - 0.145, draw.VIA)
        cell.sketch.box("Metal4", STUB_X - 0.145, high - 0.25, template.pin_track_x(15), high - 0.04)


def judged(cell, directory, as_slice):
    lef_path, gds_path = cell.save(directory)
    found = template_check.check(gds_path, lef_path, ports=cell.ports, as_slice=as_slice)
    for rule, ok, message in found:
        print(f"  {rule:8} {'PASS' if ok else 'FAIL'}  {message}")
    return failed(found)


def test_slice_may_use_the_interconnect(tmp_path):
    cell = Cell(WIDE)
    interconnect(cell)
    assert judged(cell, tmp_path, as_slice=True) == set()


def test_cell_may_not_use_the_interconnect(tmp_path):
    cell = Cell(WIDE)
    interconnect(cell)
    assert judged(cell, tmp_path, as_slice=False) == {"metals"}


@pytest.mark.parametrize("metal3, metal4", [(True, False), (False, True)])
def test_cell_may_use_neither_part_alone(tmp_path, metal3, metal4):
    cell = Cell(WIDE)
    interconnect(cell, metal3=metal3, metal4=metal4)
    assert judged(cell, tmp_path, as_slice=False) == {"metals"}


@pytest.mark.parametrize("low, high", [
    (template.SLICE_METAL3[0] - 0.005, 6.0),
    (9.0, template.SLICE_METAL3[1] + 0.005),
])
def test_slice_metal3_just_past_the_band_fails(tmp_path, low, high):
    cell = Cell(WIDE)
    interconnect(cell, low, high, metal4=False)
    assert judged(cell, tmp_path, as_slice=True) == {"metals"}


@pytest.mark.parametrize("low, high", [(template.SLICE_METAL3[0], 6.0), (9.0, template.SLICE_METAL3[1])])
def test_slice_metal3_at_the_band_edge_passes(tmp_path, low, high):
    cell = Cell(WIDE)
    interconnect(cell, low, high, metal4=False)
    assert judged(cell, tmp_path, as_slice=True) == set()


@pytest.mark.parametrize("layer", [(66, 0), (67, 0), (126, 0)])
def test_slice_may_not_use_via4_and_above(tmp_path, layer):
    cell = Cell(WIDE)
    interconnect(cell)
    index = cell.layout.layer(*layer)
    cell.cell.shapes(index).insert(draw.db.Box(draw.um(2.0), draw.um(6.0), draw.um(3.0), draw.um(7.0)))
    assert judged(cell, tmp_path, as_slice=True) == {"metals"}


def test_slice_is_known_by_name():
    print("slices:", sorted(template_check.slice_names()))
    assert "jd_refdiv_slice" in template_check.slice_names()
    assert [port for port, _, _ in template_check.library_ports("jd_refdiv_slice")] == \
        ["REFIN", "IREF", "DIV", "CKS", "VDD", "VSS"]


def test_command_judges_as_a_slice_only_when_asked(tmp_path):
    cell = Cell(WIDE)
    interconnect(cell)
    lef_path, gds_path = cell.save(tmp_path)
    codes = {}
    for flag in ([], ["--slice"]):
        done = subprocess.run([sys.executable, "-m", "jetsam.template_check", str(gds_path), str(lef_path),
                               "--ports", "jd_cml_latch_x1", *flag], cwd=ROOT, capture_output=True, text=True)
        print(done.stdout, done.stderr)
        codes[bool(flag)] = ("FAIL metals" in done.stdout, done.returncode)
    assert codes[False] == (True, 1)
    assert codes[True][0] is False
