# ========================================================================
# test_repository.py  Makefile kit check, pending list and tree
# ========================================================================
import re
import subprocess
from pathlib import Path

import pytest

from cesta_noise import kits, otabench

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------
# Makefile
# ------------------------------------------------------------------------

def make(*words):
    return subprocess.run(["make", "-n", "-C", str(ROOT), *words], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("target", ["netlist", "layout", "fit", "signoff"])
def test_make_with_an_unknown_kit_names_the_known_kits(target):
    done = make(target, "KIT=nokit")
    assert done.returncode != 0
    assert "unknown kit 'nokit': the known kits are sky130 sg13g2" in done.stderr
    assert "No rule to make target" not in done.stderr


def test_make_with_two_kits_at_once_fails():
    done = make("netlist", "KIT=sky130 sg13g2")
    assert done.returncode != 0 and "unknown kit" in done.stderr


def test_make_with_a_known_kit_passes_the_check():
    done = make("test", "KIT=sg13g2")
    assert done.returncode == 0, done.stderr


def test_makefile_knows_the_kits_of_the_tool():
    line = re.search(r"(?m)^KITS\s*:=\s*(.+)$", (ROOT / "Makefile").read_text())
    assert line and sorted(line[1].split()) == sorted(kits.KITS)


# ------------------------------------------------------------------------
# Pending list and tree
# ------------------------------------------------------------------------

def test_every_pending_line_is_a_row_with_a_reason():
    for number, line in enumerate((ROOT / "signoff/pending").read_text().split("\n")[:-1], 1):
        assert re.match(r"^[a-z0-9_*]+(-[a-z0-9_]+)?:[a-z0-9_*]+(:[a-z0-9_*]+)?\s+\S", line), f"line {number}: {line!r}"


def test_root_holds_no_empty_file():
    tracked = subprocess.run(["git", "-C", str(ROOT), "ls-files"], capture_output=True, text=True, check=True)
    empty = [name for name in tracked.stdout.split() if "/" not in name and (ROOT / name).stat().st_size == 0]
    assert empty == []


def test_noise_agreement_of_the_bench_is_the_one_its_deck_states():
    comment = re.search(r"below (\d+) percent", (ROOT / "circuits/sky130/bioamp_ota_tb.sch").read_text())
    assert comment and otabench.NOISE_AGREEMENT == pytest.approx(int(comment[1]) / 100)
