# ========================================================================
# test_sizes.py  sizes file, kit names and role netlist
# ========================================================================
import re
from pathlib import Path

import pytest

from cesta_noise import cli, netlist, sizes
from cesta_noise.kits import KitError, kit

ROOT = Path(__file__).resolve().parent.parent
SKY130 = ROOT / "design/sky130/sizes.toml"


# ------------------------------------------------------------------------
# Kit names
# ------------------------------------------------------------------------

def test_unknown_kit_names_the_known_kits():
    with pytest.raises(KitError, match=r"unknown kit 'nokit'.*sg13g2, sky130"):
        kit("nokit")


def test_command_line_refuses_unknown_kit(tmp_path, capsys):
    status = cli.main(["netlist", "--kit", "nokit", str(tmp_path / "a.spice"), str(tmp_path / "b.spice")])
    assert status == 2
    assert "known kits are sg13g2, sky130" in capsys.readouterr().err
    assert not (tmp_path / "b.spice").exists()


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------

def test_committed_sizes_load():
    loaded = sizes.load(SKY130)
    assert loaded.kit == "sky130"
    assert loaded.devices["pair"].model == "sky130_fd_pr__pfet_01v8"
    assert set(loaded.devices) == set(sizes.ROLES)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no sizes file"):
        sizes.load(tmp_path / "sizes.toml")


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SKY130.read_text().replace("w_um     = 25.0", "w_um = = 25"))
    with pytest.raises(sizes.SizesError, match="not valid TOML"):
        sizes.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("w_um     = 25.0", "w_um     = -25.0", "positive"),
    ("w_um     = 25.0", "w_um     = nan", "positive and finite"),
    ("w_um     = 25.0", 'w_um     = "25"', "must be a number"),
    ("parallel = 8", "parallel = 8.5", "whole number"),
    ('kit    = "sky130"', 'kit    = "nokit"', "unknown kit"),
    ('origin = "hand-picked"', 'origin = "guess"', "origin"),
])
def test_bad_value_fails(tmp_path, old, new, message):
    path = tmp_path / "sizes.toml"
    text = SKY130.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises((sizes.SizesError, KitError), match=message):
        sizes.load(path)


def test_missing_role_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    text = re.sub(r"\[device\.tail\].*?(?=\n\[device\.bias\])", "", SKY130.read_text(), flags=re.S)
    path.write_text(text)
    with pytest.raises(sizes.SizesError, match=r"\[device\.tail\]: missing"):
        sizes.load(path)


# ------------------------------------------------------------------------
# Role subcircuits
# ------------------------------------------------------------------------

def test_series_stack_chains_units():
    device = sizes.Device("nmirror", "sky130_fd_pr__nfet_01v8", 4.0, 20.0, 1, 3)
    lines = netlist.role_subckt(device).splitlines()
    assert lines[1].split()[1:4] == ["D", "G", "n0_1"]
    assert lines[2].split()[1:4] == ["n0_1", "G", "n0_2"]
    assert lines[3].split()[1:4] == ["n0_2", "G", "S"]


def test_parallel_units_share_terminals():
    device = sizes.Device("pair", "sky130_fd_pr__pfet_01v8", 25.0, 4.0, 3, 1)
    units = netlist.role_subckt(device).splitlines()[1:-1]
    assert len(units) == 3
    assert {tuple(unit.split()[1:5]) for unit in units} == {("D", "G", "S", "B")}


def test_schematic_without_subckt_is_refused():
    with pytest.raises(ValueError, match="no .subckt"):
        netlist.combine("XM1 a b c d ota_pair\n.end\n", sizes.load(SKY130))


def test_sizes_of_another_kit_are_refused():
    with pytest.raises(sizes.SizesError, match="is for kit sky130, not sg13g2"):
        sizes.load(SKY130, "sg13g2")
