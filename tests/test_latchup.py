import subprocess
import sys
from pathlib import Path

import pya
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "tests" / "cases")]

import latchup  # noqa: E402
import latchup_rows  # noqa: E402

NWELL = (31, 0)


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "latchup.py"), str(path)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup")
    latchup_rows.main([str(folder)])
    return folder


# the two committed cases

def test_row_tied_along_its_length_passes(cases):
    _, distance, beyond = latchup.measure(cases / "row_tied_along.gds")
    assert distance == pytest.approx((7.5 ** 2 + 2.0 ** 2) ** 0.5, abs=0.03)
    assert not beyond
    assert run(cases / "row_tied_along.gds").returncode == 0


def test_row_tied_at_one_end_fails(cases):
    _, distance, beyond = latchup.measure(cases / "row_tied_at_one_end.gds")
    assert distance == pytest.approx(49.0, abs=0.03)
    assert beyond[0].left == pytest.approx(19.0, abs=0.05)
    result = run(cases / "row_tied_at_one_end.gds")
    assert result.returncode == 1
    assert "LU.b violated" in result.stdout


# worst of several areas

@pytest.mark.parametrize("rows", [[(30.0, 0.0, 31.0, 1.0), (12.0, 0.0, 13.0, 1.0)],
                                  [(12.0, 0.0, 13.0, 1.0), (30.0, 0.0, 31.0, 1.0)]])
def test_farthest_area_is_reported_in_either_order(tmp_path, rows):
    path = tmp_path / "two.gds"
    latchup_rows.write(path, rows, [(0.0, 0.0, 1.0, 1.0)])
    _, distance, beyond = latchup.measure(path)
    assert distance == pytest.approx(30.0, abs=0.03)
    assert len(beyond) == 1 and beyond[0].left == pytest.approx(30.0, abs=0.05)


# wells

def test_areas_inside_nwell_are_neither_n_plus_nor_ties(tmp_path):
    path = tmp_path / "well.gds"
    latchup_rows.write(path, [(0.0, 0.0, 1.0, 1.0), (50.0, 0.0, 51.0, 1.0)], [(-6.0, 0.0, -5.0, 1.0), (2.0, 0.0, 3.0, 1.0)])
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for box in [(1.5, -1.0, 3.5, 2.0), (49.0, -1.0, 52.0, 2.0)]:
        top.shapes(layout.layer(*NWELL)).insert(pya.DBox(*box))
    layout.write(str(path))
    _, distance, _ = latchup.measure(path)
    assert distance == pytest.approx(6.0, abs=0.03)


# inputs that must fail

def test_missing_layout_fails(tmp_path):
    with pytest.raises(ValueError):
        latchup.measure(tmp_path / "absent.gds")
    assert run(tmp_path / "absent.gds").returncode == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(ValueError):
        latchup.measure(path)


def test_layout_without_ties_fails(tmp_path):
    path = tmp_path / "untied.gds"
    latchup_rows.write(path, [latchup_rows.ROW], [])
    with pytest.raises(ValueError, match="no substrate tie"):
        latchup.measure(path)


def test_layout_without_n_plus_fails(tmp_path):
    path = tmp_path / "empty.gds"
    latchup_rows.write(path, [], [(0.0, 0.0, 1.0, 1.0)])
    with pytest.raises(ValueError, match="no N\\+ active"):
        latchup.measure(path)
