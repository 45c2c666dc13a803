# ========================================================================
# test_inputcap.py  capacitance on the OTA inputs of a netlist
# ========================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from cesta_noise.inputcap import InputCapError, net_capacitance, number

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "inputcap" / "two_inputs.spice"


def run(*args):
    return subprocess.run([sys.executable, "-m", "cesta_noise.inputcap", *args], cwd=ROOT, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"}, timeout=60)


@pytest.mark.parametrize("text, value", [("12.5f", 12.5e-15), ("0.0105p", 10.5e-15), ("3e-15", 3e-15),
                                         ("2meg", 2e6), ("4m", 4e-3)])
def test_spice_numbers(text, value):
    assert number(text) == pytest.approx(value)


def test_sums_every_capacitor_on_each_input():
    totals = net_capacitance(CASE.read_text())
    # OTAP: 12.5 + 1.0; OTAN: 10.5 + 1.0 + 0.5 (the continued line)
    assert totals["OTAP"] == pytest.approx(13.5e-15)
    assert totals["OTAN"] == pytest.approx(12.0e-15)


@pytest.mark.parametrize("first, second", [("OTAP", "OTAN"), ("OTAN", "OTAP")])
def test_difference_in_both_orders(first, second, tmp_path):
    text = CASE.read_text().replace("C0 OTAP", f"C0 {first}").replace("C1 OTAN", f"C1 {second}").replace("C4 OTAN", "C4 OUT")
    path = tmp_path / "swapped.spice"
    path.write_text(text)
    result = run(str(path))
    assert result.returncode == 0, result.stderr
    assert "input_cap_diff_ff = 2.0000" in result.stdout


def test_net_names_are_compared_without_case():
    text = CASE.read_text().replace("C0 OTAP", "C0 otap").replace("X1 OTAN", "X1 otan")
    assert net_capacitance(text) == net_capacitance(CASE.read_text())


def test_prints_the_three_figures():
    result = run(str(CASE))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:3] == ["otap_cap_ff = 13.5000", "otan_cap_ff = 12.0000", "input_cap_diff_ff = 1.5000"]


@pytest.mark.parametrize("change, message", [
    (("C3 OUT VSS 40f", "C3 OUT VSS forty"), "not a SPICE number"),
    (("C3 OUT VSS 40f", "C3 OUT VSS"), "unparsed capacitor line"),
    (("OTAN", "OTHER"), "no net OTAN"),
    (("C1 OTAN VSS", "C1 OTHER VSS"), None),
    ((".subckt bioamp", ".subckt nokit_cell"), "no subcircuit bioamp"),
    ((".ends", ""), "no .ends"),
])
def test_garbled_netlists_fail(change, message, tmp_path):
    path = tmp_path / "garbled.spice"
    old, new = change
    path.write_text(CASE.read_text().replace(old, new))
    if message is None:
        # OTAN keeps its coupling capacitors, so only the sum changes
        assert net_capacitance(path.read_text())["OTAN"] == pytest.approx(1.5e-15)
        return
    with pytest.raises(InputCapError, match=message):
        net_capacitance(path.read_text())
    assert run(str(path)).returncode == 1


def test_missing_netlist_fails(tmp_path):
    result = run(str(tmp_path / "absent.spice"))
    assert result.returncode == 2 and "cannot read" in result.stderr
    assert run().returncode == 2
