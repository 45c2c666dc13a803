# ========================================================================
# test_blockbench.py  inputs of the block common-mode bench
# ========================================================================
import re
import shutil
from pathlib import Path

import pytest

from cesta_noise import blockbench
from cesta_noise.blockbench import BlockBenchError

ROOT  = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/sky130/sizes.toml"
OTA   = ROOT / "build/sky130/bioamp_ota.spice"


def project_copy(tmp_path, sizes_text=None, netlist=True):
    for name in ("signoff/bioamp_sky130.limits.toml", "signoff/bioamp_sky130.toml", "design/sky130/sizes.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    if sizes_text is not None:
        (tmp_path / "design/sky130/sizes.toml").write_text(sizes_text)
    if netlist:
        assert OTA.exists(), f"{OTA} is missing: run make netlist KIT=sky130 first"
        (tmp_path / "build/sky130").mkdir(parents=True)
        shutil.copy(OTA, tmp_path / "build/sky130/bioamp_ota.spice")
    return tmp_path


def edited(pattern, replacement):
    text = SIZES.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, pattern
    return changed


def test_committed_project_sets_up():
    found = blockbench.setup("fs_hot", ROOT)
    assert found.c1_units > 90 and found.c2_units == 1 and found.corner.name == "fs_hot"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockBenchError, match="bioamp_ota.spice is missing"):
        blockbench.setup("fs_hot", project_copy(tmp_path, netlist=False))


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^c1_units\s*=.*$", "c1_units = 0", "'c1_units' must be a whole number"),
    (r"^c2_units\s*=.*$", "c2_units = 1.5", "'c2_units' must be a whole number"),
    (r"^unit_w_um\s*=.*$", "unit_w_um = -10.0", "'unit_w_um' must be positive"),
    (r"^model\s*=\s*\"sky130_fd_pr__cap_mim_m3_1\"$", "", "'model' is missing"),
    (r"^\[pseudo_resistor\]$", "[pseudo_resistor_old]", r"\[pseudo_resistor\]"),
    (r"(^\[vcm\.corner\]\n(?:.*\n)*?)fs_hot\s*=.*\n", r"\1", "no common-mode level for corner fs_hot"),
])
def test_garbled_or_missing_sizes_fail(tmp_path, pattern, replacement, message):
    with pytest.raises(BlockBenchError, match=message):
        blockbench.setup("fs_hot", project_copy(tmp_path, edited(pattern, replacement)))
