# ========================================================================
# test_blockbench.py  inputs of the block common-mode bench
# ========================================================================
import re
from pathlib import Path

import pytest

from cesta_noise import blockbench
from cesta_noise.blockbench import BlockBenchError

ROOT  = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/sky130/sizes.toml"


def edited(pattern, replacement):
    text = SIZES.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, pattern
    return changed


def test_committed_project_sets_up():
    found = blockbench.setup("fs_hot", ROOT)
    assert found.c1_units > 90 and found.c2_units == 1 and found.corner.name == "fs_hot"


def test_missing_netlist_fails(project_copy):
    with pytest.raises(BlockBenchError, match="bioamp_ota.spice is missing"):
        blockbench.setup("fs_hot", project_copy(netlist=False))


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^c1_units\s*=.*$", "c1_units = 0", "'c1_units' must be a whole number"),
    (r"^c2_units\s*=.*$", "c2_units = 1.5", "'c2_units' must be a whole number"),
    (r"^unit_w_um\s*=.*$", "unit_w_um = -10.0", "'unit_w_um' must be positive"),
    (r"^model\s*=\s*\"sky130_fd_pr__cap_mim_m3_1\"$", "", "'model' is missing"),
    (r"^\[pseudo_resistor\]$", "[pseudo_resistor_old]", r"\[pseudo_resistor\]"),
    (r"(^\[vcm\.corner\]\n(?:.*\n)*?)fs_hot\s*=.*\n", r"\1", "no common-mode level for corner fs_hot"),
])
def test_garbled_or_missing_sizes_fail(project_copy, pattern, replacement, message):
    with pytest.raises(BlockBenchError, match=message):
        blockbench.setup("fs_hot", project_copy(edited(pattern, replacement)))
