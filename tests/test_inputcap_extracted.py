# ========================================================================
# test_inputcap_extracted.py  input capacitance of an extracted routing sample
# ========================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

import klayout.db as db

from cesta_noise.inputcap import net_capacitance

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# Magic's sky130A coefficients for met3: sidewall 74 aF/um with an offset of 0.40 um,
# and 12.37 aF/um2 to the substrate
SIDEWALL_AF, SIDEWALL_OFFSET_UM, AREA_AF = 74.0, 0.40, 12.37
WIDTH_UM, SPACE_UM = 0.4, 0.4
LENGTHS_UM = {"OTAP": 200.0, "OTAN": 100.0}

EXTRACT = """gds read sample.gds
load bioamp
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice
quit -noprompt
"""


def hand_estimate_ff(length_um):
    """A met3 track between two VSS tracks: both sidewalls and its area to the substrate."""
    per_um = 2 * SIDEWALL_AF / (SPACE_UM + SIDEWALL_OFFSET_UM) + WIDTH_UM * AREA_AF
    return length_um * per_um * 1e-3


def sample(path):
    """Each input as a met3 track with a VSS track on either side, far from the other input."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bioamp")
    metal, label = layout.layer(70, 20), layout.layer(70, 5)
    pitch = int((WIDTH_UM + SPACE_UM) * 1000)
    for index, (net, length) in enumerate(LENGTHS_UM.items()):
        y0 = index * 20000
        for offset, name in ((0, "VSS"), (pitch, net), (2 * pitch, "VSS")):
            cell.shapes(metal).insert(db.Box(0, y0 + offset - 200, int(length * 1000), y0 + offset + 200))
            cell.shapes(label).insert(db.Text(name, db.Trans(1000, y0 + offset)))
    layout.write(str(path))


def test_extracted_sample_agrees_with_the_hand_estimate(tmp_path):
    assert shutil.which("magic") and MAGICRC.exists(), "the test needs Magic and the sky130A kit"
    sample(tmp_path / "sample.gds")
    (tmp_path / "extract.tcl").write_text(EXTRACT)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    totals = net_capacitance((tmp_path / "bioamp.spice").read_text())

    # the fringe to the substrate at the track ends is left out of the estimate, so
    # extraction may lie a few percent above it, and 10% catches a factor of two
    for net, length in LENGTHS_UM.items():
        assert totals[net] * 1e15 == pytest.approx(hand_estimate_ff(length), rel=0.10)
    difference = (totals["OTAP"] - totals["OTAN"]) * 1e15
    assert difference == pytest.approx(hand_estimate_ff(LENGTHS_UM["OTAP"] - LENGTHS_UM["OTAN"]), rel=0.10)
