# ========================================================================
# conftest.py  test set-up shared by every test
# ========================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))


@pytest.fixture
def project_copy(tmp_path):
    """A function that copies the sky130 specification, sizes and OTA netlist into tmp_path."""
    def copy(sizes_text=None, netlist=True):
        for name in ("signoff/bioamp_sky130.limits.toml", "signoff/bioamp_sky130.toml", "design/sky130/sizes.toml"):
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, tmp_path / name)
        if sizes_text is not None:
            (tmp_path / "design/sky130/sizes.toml").write_text(sizes_text)
        if netlist:
            ota = ROOT / "build/sky130/bioamp_ota.spice"
            assert ota.exists(), f"{ota} is missing: run make netlist KIT=sky130 first"
            (tmp_path / "build/sky130").mkdir(parents=True)
            shutil.copy(ota, tmp_path / "build/sky130/bioamp_ota.spice")
        return tmp_path
    return copy
