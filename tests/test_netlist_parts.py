# ========================================================================
# test_netlist_parts.py  part subcircuits of the whole block
# ========================================================================
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cesta_noise import netlist, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/sky130/sizes.toml"
CIRCUITS = ROOT / "circuits/sky130"
BLOCK = ROOT / "build/sky130/bioamp.spice"


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    assert match, name
    return match[0].splitlines()[1:-1]


# ------------------------------------------------------------------------
# Parts from the sizes file
# ------------------------------------------------------------------------

def test_used_parts_are_read_from_instances_only():
    text = "XC1P OTAP INP part_c1\n* XC9 a b part_c9\nXM1 d g s b part_bias_ratio w=1\nXC1N OTAN INN part_c1\n"
    assert netlist.used_parts(text) == ["c1", "bias_ratio"]


def test_every_part_of_the_schematic_follows_the_sizes_file():
    table = tomllib.loads(SIZES.read_text())
    text = netlist.part_subckts("Xa 1 2 part_c1\nXb 1 2 3 4 part_rst_replica\nXc 1 2 3 4 part_rst_feed\n"
                                "Xd 1 2 3 part_vcm_res\nXe 1 2 3 4 part_bias_ratio\n", sizes.load(SIZES, "sky130"))
    assert len(subckt(text, "part_c1")) == table["capacitors"]["c1_units"]
    assert len(subckt(text, "part_rst_replica")) == table["rst_element"]["replica_parallel"]
    feed = subckt(text, "part_rst_feed")
    assert len(feed) == table["rst_feed"]["series"]
    assert feed[0].split()[1:5] == ["D", "G", "n0_1", "B"]
    assert feed[-1].split()[3] == "S"
    assert f"l={table['vcm_generator']['resistor_l_um']:g}" in subckt(text, "part_vcm_res")[0]
    assert len(subckt(text, "part_bias_ratio")) == table["bias_cell"]["ratio"]


def write_sizes(tmp_path, change):
    table = SIZES.read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(change(table))
    return sizes.load(path, "sky130")


def test_a_missing_table_fails(tmp_path):
    loaded = write_sizes(tmp_path, lambda text: text.replace("[rst_inverter]", "[rst_inverter_old]"))
    with pytest.raises(sizes.SizesError, match=r"\[rst_inverter\]: missing"):
        netlist.part_subckts("Xa 1 2 3 4 part_rst_inv_n\n", loaded)


def test_a_garbled_size_fails(tmp_path):
    loaded = write_sizes(tmp_path, lambda text: re.sub(r"(?m)^(c1_units\s*=).*$", r'\1 "many"', text))
    with pytest.raises(sizes.SizesError, match="c1_units"):
        netlist.part_subckts("Xa 1 2 part_c1\n", loaded)


def test_a_pseudo_resistor_of_two_pairs_is_refused(tmp_path):
    loaded = write_sizes(tmp_path, lambda text: re.sub(r"(?m)^(pairs\s*=).*$", r"\1 2", text))
    with pytest.raises(sizes.SizesError, match="one pair"):
        netlist.part_subckts("Xa 1 2 3 4 part_pr_unit\n", loaded)


def test_an_unknown_part_fails():
    with pytest.raises(sizes.SizesError, match="part_c7"):
        netlist.part_subckts("Xa 1 2 part_c7\n", sizes.load(SIZES, "sky130"))


# ------------------------------------------------------------------------
# Block netlist
# ------------------------------------------------------------------------

def test_block_netlist_holds_every_cell_it_names():
    assert BLOCK.exists(), f"{BLOCK} is missing: run make netlist KIT=sky130 first"
    text = BLOCK.read_text()
    defined = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")}
    named = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            if not model.startswith("sky130_fd_pr__"):
                named.add(model)
    assert named <= defined, sorted(named - defined)
    assert "bioamp_ota" in defined


def test_no_instance_of_an_own_subcircuit_carries_m():
    text = BLOCK.read_text()
    own = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(word.lower() in own for word in words[1:]):
            assert not any(word.lower().startswith("m=") for word in words), line


def test_rst_switches_and_elements_sit_on_vcm():
    """No nfet on an input node has its bulk on VSS: its junction would leak more than the pseudo-resistor carries."""
    text = BLOCK.read_text()
    top = "\n".join(subckt(text, "bioamp"))
    for name in ("XMSWP", "XMSWF"):
        words = re.search(rf"^{name} .*$", top, re.M)[0].split()
        assert words[4] == "VCM", words
    element = "\n".join(subckt(text, "rst_element"))
    for name in ("XMR", "XMR2", "XMQ"):
        assert re.search(rf"^{name} .*$", element, re.M)[0].split()[4] == "VCM"


# ------------------------------------------------------------------------
# Generated schematics and symbols
# ------------------------------------------------------------------------

def test_committed_benches_are_the_generator_output(tmp_path):
    subprocess.run([sys.executable, str(CIRCUITS / "bench_schematics.py"), "--out", str(tmp_path)], check=True,
                   timeout=60)
    made = sorted(path.name for path in tmp_path.glob("bioamp_tb_*.sch"))
    assert made == sorted(path.name for path in CIRCUITS.glob("bioamp_tb_*.sch"))
    for name in made:
        assert (tmp_path / name).read_text() == (CIRCUITS / name).read_text(), name


def test_committed_box_symbols_are_the_generator_output(tmp_path):
    shutil.copy(CIRCUITS / "box_symbols.sh", tmp_path)
    subprocess.run(["sh", "box_symbols.sh"], cwd=tmp_path, check=True, timeout=60)
    for path in tmp_path.glob("*.sym"):
        assert path.read_text() == (CIRCUITS / path.name).read_text(), path.name
