# ========================================================================
# test_sizes.py  sizes file, kit names and role netlist
# ========================================================================
import re
from pathlib import Path

import pytest

from cesta_noise import cli, netlist, sizes
from cesta_noise.kits import KitError, kit

ROOT = Path(__file__).resolve().parent.parent
SKY130 = ROOT / "tests/cases/sizes_hand_sky130.toml"
SIZER = ROOT / "tests/cases/sizes_sizer_sky130.toml"
CORNERS = ("tt", "ss_cold", "sf_cold", "ff_hot", "fs_hot")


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

@pytest.mark.parametrize("path", ["design/sky130/sizes.toml", "tests/cases/sizes_hand_sky130.toml"])
def test_committed_sizes_load(path):
    loaded = sizes.load(ROOT / path)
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


# ------------------------------------------------------------------------
# Corner currents and levels
# ------------------------------------------------------------------------

@pytest.mark.parametrize("path, kit_name, rest", [("tests/cases/sizes_hand_sky130.toml", "sky130", 0.85),
                                                   ("design/sg13g2/sizes.toml", "sg13g2", 0.56)])
def test_file_without_the_new_tables_takes_the_defaults(path, kit_name, rest):
    loaded = sizes.load(ROOT / path, kit_name)
    assert loaded.corner_bias == {}
    assert loaded.out_rest_v == rest
    assert loaded.vcm_v == 0.4
    assert all(loaded.i_ref_at(name) == loaded.i_bias_a for name in CORNERS)
    loaded.check_corners(CORNERS)


def test_file_with_every_sizer_table_loads():
    loaded = sizes.load(SIZER, "sky130")
    assert loaded.i_bias_a == 3.0e-7
    assert loaded.corner_bias == {"tt": 3.0e-7, "ss_cold": 2.4e-7, "sf_cold": 2.5e-7, "ff_hot": 3.6e-7,
                                  "fs_hot": 3.5e-7}
    assert (loaded.out_rest_v, loaded.vcm_v) == (0.9, 0.45)
    assert loaded.i_ref_at("ss_cold") == 2.4e-7
    assert loaded.i_ref_at("fs_hot") == 3.5e-7
    loaded.check_corners(CORNERS)


def test_corner_missing_from_the_table_takes_the_reference_current(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZER.read_text().replace("ff_hot  = 3.6e-07\n", ""))
    loaded = sizes.load(path)
    assert loaded.i_ref_at("ff_hot") == loaded.i_bias_a == 3.0e-7
    assert loaded.i_ref_at("ss_cold") == 2.4e-7
    with pytest.raises(sizes.SizesError, match=r"\[bias\.corner\]: no current for corner ff_hot"):
        loaded.check_corners(CORNERS)
    loaded.check_corners(("tt", "ss_cold"))


def test_empty_corner_table_is_no_table(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SKY130.read_text() + "\n[bias.corner]\n")
    loaded = sizes.load(path)
    assert loaded.corner_bias == {}
    loaded.check_corners(CORNERS)


@pytest.mark.parametrize("line", ["ss_cold = 2.4e-07", "rest_v = 0.9", "level_v = 0.45"])
@pytest.mark.parametrize("value, message", [
    ('"0.5"', "a number"),
    ("true", "a number"),
    ("-0.5", "positive and finite"),
    ("0", "positive and finite"),
    ("0.0", "positive and finite"),
    ("nan", "positive and finite"),
    ("inf", "positive and finite"),
])
def test_garbled_corner_current_or_level_fails(tmp_path, line, value, message):
    path = tmp_path / "sizes.toml"
    text = SIZER.read_text()
    assert line in text
    name = line.split(" = ")[0]
    path.write_text(text.replace(line, f"{name} = {value}", 1))
    with pytest.raises(sizes.SizesError, match=rf"'{name}' must be {message}"):
        sizes.load(path)


@pytest.mark.parametrize("line, read", [
    ("ss_cold = 2.4e-07", lambda loaded: loaded.i_ref_at("ss_cold")),
    ("rest_v = 0.9", lambda loaded: loaded.out_rest_v),
    ("level_v = 0.45", lambda loaded: loaded.vcm_v),
])
def test_small_positive_corner_current_or_level_passes(tmp_path, line, read):
    path = tmp_path / "sizes.toml"
    name = line.split(" = ")[0]
    path.write_text(SIZER.read_text().replace(line, f"{name} = 1e-12", 1))
    assert read(sizes.load(path)) == 1e-12


CORNER_TABLE = "[bias.corner]\ntt      = 3.0e-07\nss_cold = 2.4e-07\nsf_cold = 2.5e-07\nff_hot  = 3.6e-07\n" \
               "fs_hot  = 3.5e-07\n"


@pytest.mark.parametrize("table, anchor, inserted, message", [
    ("[output]\nrest_v = 0.9\n", 'origin = "sizer"\n', "output = 0.9\n", "'output' must be a table"),
    ("[vcm]\nlevel_v = 0.45\n", 'origin = "sizer"\n', 'vcm = "0.45"\n', "'vcm' must be a table"),
    (CORNER_TABLE, "i_ref_a = 3.0e-07\n", "corner  = 3.0e-07\n", "'corner' must be a table"),
])
def test_level_or_corner_table_of_the_wrong_kind_fails(tmp_path, table, anchor, inserted, message):
    text = SIZER.read_text()
    assert table in text and anchor in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(table, "").replace(anchor, anchor + inserted, 1))
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(path)


def test_sizer_file_with_an_unknown_role_is_still_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZER.read_text() + '\n[device.cascode]\nmodel = "m"\nw_um = 1.0\nl_um = 1.0\n'
                    'parallel = 1\nseries = 1\n')
    with pytest.raises(sizes.SizesError, match="unknown device roles cascode"):
        sizes.load(path)
