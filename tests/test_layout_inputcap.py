# ========================================================================
# test_layout_inputcap.py  the extracted capacitance budget of the OTA inputs
# ========================================================================
import shutil
import subprocess
from pathlib import Path

from cesta_noise.inputcap import net_capacitance

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "sky130" / "bioamp.gds"
EXTRACTED = ROOT / "build" / "extracted" / "bioamp.spice"
BUDGET_FF = 10.0


def test_the_two_ota_inputs_differ_by_at_most_ten_femtofarads():
    """The layout's extracted netlist, as sign-off extracts it, holds the two inputs' wiring within the budget."""
    assert LAYOUT.exists(), f"{LAYOUT} is missing; run `make layout KIT=sky130` first"
    assert shutil.which("signoff"), "the test needs the signoff command"
    result = subprocess.run(["signoff", "extract", "signoff/bioamp_sky130.toml", "bioamp"], cwd=ROOT,
                            capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    totals = net_capacitance(EXTRACTED.read_text())
    difference = abs(totals["OTAP"] - totals["OTAN"]) * 1e15
    assert totals["OTAP"] > 0 and totals["OTAN"] > 0
    assert difference <= BUDGET_FF, f"OTAP {totals['OTAP'] * 1e15:.2f} fF, OTAN {totals['OTAN'] * 1e15:.2f} fF"
