# ========================================================================
# test_layout_placement.py  matched placement and the layout scripts' inputs
# ========================================================================
import itertools
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "sky130"
sys.path.insert(0, str(LAYOUT))

from placement import (DUMMY, PlacementError, Unit, centroid_faults, centroid_offset, centroids,  # noqa: E402
                       common_centroid, interleave, neighbour_faults, neighbour_kind_faults, off_centre,
                       turned_image, with_dummies)


def grid(*rows):
    """Units from rows of device letters, row 0 first."""
    return [Unit(row, column, name) for row, line in enumerate(rows) for column, name in enumerate(line)]


# ------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------

@pytest.mark.parametrize("count", [2, 4, 6, 8, 12])
def test_pair_centroids_coincide(count):
    units = common_centroid(count, count)
    assert not off_centre(units, "A", "B")
    assert sum(unit.device == "A" for unit in units) == count


def test_swapped_order_coincides():
    units = common_centroid(8, 8, names=("B", "A"))
    assert units[0].device == "B"
    assert not off_centre(units, "A", "B")
    assert not off_centre(units, "B", "A")


@pytest.mark.parametrize("rows", [("AABB", "AABB"), ("BBAA", "BBAA"), ("ABAB", "ABAB"), ("BAAB", "BAAB", "ABBA", "ABBB")])
def test_unbalanced_placement_is_off_centre(rows):
    units = grid(*rows)
    assert off_centre(units, "A", "B")
    assert off_centre(units, "B", "A")
    assert centroid_offset(units, "A", "B") > 0.1


def test_dummies_frame_the_array():
    framed = with_dummies(common_centroid(8, 8))
    rows = 1 + max(unit.row for unit in framed)
    columns = 1 + max(unit.column for unit in framed)
    edge = [unit for unit in framed if unit.row in (0, rows - 1) or unit.column in (0, columns - 1)]
    assert (rows, columns) == (4, 10)
    assert all(unit.device == DUMMY for unit in edge)
    assert not off_centre(framed, "A", "B")


def test_turned_array_exchanges_the_devices():
    assert turned_image(with_dummies(common_centroid(8, 8)), "A", "B")
    assert not turned_image(common_centroid(6, 6), "A", "B")
    assert not off_centre(common_centroid(6, 6), "A", "B")


def test_unequal_or_odd_pairs_are_refused():
    with pytest.raises(PlacementError):
        common_centroid(8, 6)
    with pytest.raises(PlacementError):
        common_centroid(3, 3)


# ------------------------------------------------------------------------
# Interleaved rows
# ------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [{"M3": 10, "M4": 10, "M5": 10, "M6": 10}, {"M7": 6, "M8": 6}, {"M9": 2, "M10": 1}])
def test_interleaved_rows_share_one_centroid(counts):
    row = interleave(counts)
    units = [Unit(0, column, name) for column, name in enumerate(row)]
    middle = (len(row) - 1) / 2
    assert sorted(row) == sorted(name for name, count in counts.items() for _ in range(count))
    assert all(x == pytest.approx(middle) for x, _ in centroids(units).values())


def test_interleaving_alternates_devices():
    row = interleave({"M7": 6, "M8": 6})
    assert max(len(list(run)) for _, run in itertools.groupby(row)) <= 2


# ------------------------------------------------------------------------
# Centroid and neighbour checks
# ------------------------------------------------------------------------

def test_coinciding_centroids_pass_and_one_place_off_fails():
    assert centroid_faults(grid("ABBA", "BAAB"), "A", "B") == []
    faults = centroid_faults(grid("ABAB", "BAAB"), "A", "B")
    assert len(faults) == 1 and "do not coincide" in faults[0]


def test_missing_device_is_a_centroid_fault():
    assert centroid_faults(grid("AAAA"), "A", "B") == ["no unit of B in the placement"]


def test_turned_centroids_pass_and_one_row_off_fails():
    units = grid("-----", "--P--", "-----", "--N--", "-----")
    assert centroid_faults(units, "P", "N", turned=True) == []
    moved = grid("-----", "--P--", "--N--", "-----", "-----")
    assert any("not turned images" in fault for fault in centroid_faults(moved, "P", "N", turned=True))


def test_matched_units_need_matched_neighbours():
    row = [Unit(0, column, name) for column, name in enumerate([DUMMY, "A", "B", "A", DUMMY])]
    assert neighbour_faults(row, ("A", "B")) == []
    faults = neighbour_faults(row[:-1] + [Unit(0, 4, "C")], ("A", "B"))
    assert faults == ["the unit of A at row 0, column 3 lacks a matched neighbour"]
    assert len(neighbour_faults(row[1:], ("A", "B"))) == 1


def test_twins_need_neighbours_of_the_same_kinds():
    assert neighbour_kind_faults(grid("-----", "-P-N-", "-----"), "P", "N") == []
    faults = neighbour_kind_faults(grid("-----", "-PAN-", "-----"), "P", "N")
    assert any("on its right" in fault for fault in faults)
    assert neighbour_kind_faults(grid("-PN-"), "P", "N")[-2:] == ["P lies next to N", "N lies next to P"]


# ------------------------------------------------------------------------
# Sizes files given to the layout scripts
# ------------------------------------------------------------------------

SCRIPTS = ["ota.py", "caps.py", "bias.py", "prs.py", "rst.py", "shifter.py", "units.py"]


def run_script(name, sizes, tmp_path):
    return subprocess.run([sys.executable, str(LAYOUT / name), "--sizes", str(sizes), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_sizes_file_fails_clearly(script, tmp_path):
    missing = tmp_path / "absent.toml"
    result = run_script(script, missing, tmp_path)
    assert result.returncode == 2
    assert "no sizes file" in result.stderr and str(missing) in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("script", SCRIPTS)
def test_garbled_sizes_file_fails_clearly(script, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('kit = "sky130"\n[device.pair\nw_um = 25\n')
    result = run_script(script, garbled, tmp_path)
    assert result.returncode == 2
    assert "not valid TOML" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists()
