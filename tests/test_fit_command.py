# ========================================================================
# test_fit_command.py  outputs and job count of the fit command
# ========================================================================
import os
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cesta_noise import cli, fit, ngspice, sizes

ROOT  = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/sky130/sizes.toml"
OLD   = b"# committed fit, left as it was\n"


def synthetic_fits(kit_name="sky130"):
    loaded = sizes.load(ROOT / f"design/{kit_name}/sizes.toml")
    frequency = np.logspace(-3, 8, 221)
    fits = []
    for role in sizes.ROLES:
        device = loaded.devices[role]
        for at in ngspice.corners(kit_name, ROOT):
            fits.append({"role": role, "corner": at.name, "model": device.model,
                         "unit_w_um": device.w_um, "unit_l_um": device.l_um,
                         "parallel": device.parallel, "series": device.series,
                         "total_w_um": device.w_um * device.parallel, "total_l_um": device.l_um * device.series,
                         "id_a": 2.5e-7, "vgs_v": 0.8, "vds_v": 0.3, "gm_s": 4e-6, "ig_a": 0.0, "gamma": 0.5,
                         "k_v2f": 3e-24, "alpha": 1.0, "white_a2_hz": 3e-26, "flicker_corner_hz": 300.0,
                         "white_decades": 2.0, "residual": 1e-3, "cox_f_m2": 8e-3,
                         "cox_file": f"{ngspice.pdk_root()}/sky130A/libs.tech/combined/continuous/models_fet.spice",
                         "cox_parameter": "toxe = 4.23e-09 m, epsrox = 3.9",
                         "i_ref_a": 2.5e-7, "i_role_a": 2.5e-7, "cgg_f": 2e-12,
                         "frequency": frequency, "s_id": 1e-23 / frequency + 3e-26, "amplitude": 1e-23})
            if role in fit.MIRROR_ROLES:
                fits[-1].update(vds_out_v=0.85, id_out_a=2.49e-7, gout_s=1.2e-9)
    return loaded, fits


@pytest.fixture
def faked_fit(monkeypatch):
    monkeypatch.setattr(fit, "fit_kit", lambda kit_name, sizes_path, work, jobs=None, root=None:
                        synthetic_fits(kit_name))


def files_in(folder):
    return sorted(path.relative_to(folder).as_posix() for path in Path(folder).rglob("*"))


def fit_command(tmp_path, *extra):
    return ["fit", "--kit", "sky130", "--project", str(ROOT), "--work", str(tmp_path / "work"),
            "--out", str(tmp_path / "fit.toml"), *extra]


# ------------------------------------------------------------------------
# Outputs only when every one is made
# ------------------------------------------------------------------------

def test_fit_writes_every_output(tmp_path, faked_fit):
    assert cli.main(fit_command(tmp_path, "--plots", str(tmp_path / "plots"),
                                "--report", str(tmp_path / "doc/fit.rst"))) == 0
    assert files_in(tmp_path) == ["doc", "doc/fit.rst", "fit.toml", "plots"] + \
        [f"plots/fit_sky130_{role}.png" for role in sorted(sizes.ROLES)]
    assert tomllib.loads((tmp_path / "fit.toml").read_text())["kit"] == "sky130"
    assert (tmp_path / "plots/fit_sky130_pair.png").read_bytes().startswith(b"\x89PNG")
    report = (tmp_path / "doc/fit.rst").read_text()
    assert "Fitted constants on sky130" in report and "Output conductance of the mirrors on sky130" in report

    entries = tomllib.loads((tmp_path / "fit.toml").read_text())["fit"]
    for entry in entries:
        assert entry["cgg_f"] == 2e-12 and entry["i_ref_a"] == entry["i_role_a"] == 2.5e-7
        assert ("gout_s" in entry) == (entry["role"] in fit.MIRROR_ROLES)
    assert {entry["gout_s"] for entry in entries if "gout_s" in entry} == {1.2e-9}


def test_sizes_short_of_a_corner_current_fail_the_command_and_write_nothing(tmp_path, capsys):
    sizes_path = tmp_path / "sizes.toml"
    text = (ROOT / "tests/cases/sizes_sizer_sky130.toml").read_text()
    sizes_path.write_text(text.replace("fs_hot  = 3.5e-07\n", ""))
    (tmp_path / "fit.toml").write_bytes(OLD)
    assert cli.main(fit_command(tmp_path, "--sizes", str(sizes_path))) == 2
    assert "[bias.corner]: no current for corner fs_hot" in capsys.readouterr().err
    assert (tmp_path / "fit.toml").read_bytes() == OLD
    assert files_in(tmp_path) == ["fit.toml", "sizes.toml"]


def test_failed_plot_leaves_the_committed_fit_alone(tmp_path, monkeypatch, faked_fit):
    (tmp_path / "fit.toml").write_bytes(OLD)

    def broken(*args, **kwargs):
        raise RuntimeError("plotting failed")

    monkeypatch.setattr(fit, "plot", broken)
    with pytest.raises(RuntimeError, match="plotting failed"):
        cli.main(fit_command(tmp_path, "--plots", str(tmp_path), "--report", str(tmp_path / "fit.rst")))
    assert (tmp_path / "fit.toml").read_bytes() == OLD
    assert files_in(tmp_path) == ["fit.toml"]


def test_missing_matplotlib_is_named_and_writes_nothing(tmp_path, monkeypatch, capsys, faked_fit):
    (tmp_path / "fit.toml").write_bytes(OLD)
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    assert cli.main(fit_command(tmp_path, "--plots", str(tmp_path))) == 2
    assert "matplotlib" in capsys.readouterr().err
    assert (tmp_path / "fit.toml").read_bytes() == OLD
    assert files_in(tmp_path) == ["fit.toml"]


def test_failed_report_write_leaves_no_output(tmp_path, faked_fit):
    (tmp_path / "fit.toml").write_bytes(OLD)
    (tmp_path / "blocked").write_text("a file where the report's folder should be\n")
    assert cli.main(fit_command(tmp_path, "--plots", str(tmp_path / "plots"),
                                "--report", str(tmp_path / "blocked/fit.rst"))) == 2
    assert (tmp_path / "fit.toml").read_bytes() == OLD
    assert [name for name in files_in(tmp_path) if name.startswith("plots/") or name.endswith(".part")] == []


def test_publish_removes_its_temporary_files_on_failure(tmp_path):
    (tmp_path / "a.txt").write_text("old a\n")
    with pytest.raises(OSError):
        fit.publish({tmp_path / "a.txt": "new a\n", tmp_path / "b.png": b"new b",
                     tmp_path / "a.txt" / "c.txt": "cannot be written\n"})
    assert files_in(tmp_path) == ["a.txt"]
    assert (tmp_path / "a.txt").read_text() == "old a\n"

    fit.publish({tmp_path / "a.txt": "new a\n", tmp_path / "b.png": b"new b"})
    assert files_in(tmp_path) == ["a.txt", "b.png"]
    assert (tmp_path / "a.txt").read_text() == "new a\n" and (tmp_path / "b.png").read_bytes() == b"new b"


# ------------------------------------------------------------------------
# Job count
# ------------------------------------------------------------------------

@pytest.mark.parametrize("command", ["fit", "gate"])
@pytest.mark.parametrize("cores, default", [(8, 4), (7, 3), (3, 1), (2, 1), (1, 1), (None, 1)])
def test_default_job_count_is_half_the_cores(monkeypatch, command, cores, default):
    monkeypatch.setattr(os, "cpu_count", lambda: cores)
    assert fit.default_jobs() == default
    assert cli.parser().parse_args([command, "--kit", "sky130"]).jobs == default


@pytest.mark.parametrize("command", ["fit", "gate"])
def test_job_count_is_parsed(command):
    assert cli.parser().parse_args([command, "--kit", "sky130", "--jobs", "3"]).jobs == 3
    assert cli.parser().parse_args([command, "--kit", "sky130", "--jobs=1"]).jobs == 1


@pytest.mark.parametrize("command", ["fit", "gate"])
@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5", ""])
def test_bad_job_count_fails_with_a_message(capsys, command, text):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--kit", "sky130", "--jobs", text])
    assert stop.value.code == 2
    assert f"argument --jobs: must be a whole number of 1 or more, not {text!r}" in capsys.readouterr().err


class Peak:
    def __init__(self):
        self.lock, self.running, self.most = threading.Lock(), 0, 0

    def __enter__(self):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(0.02)

    def __exit__(self, *error):
        with self.lock:
            self.running -= 1


@pytest.mark.parametrize("jobs", [1, 3])
def test_fit_runs_at_most_the_given_jobs(tmp_path, monkeypatch, jobs):
    peak = Peak()

    def fit_role(kit_name, loaded, role, at, folder, root=None):
        with peak:
            return {"role": role, "corner": at.name, "residual": 1e-3}

    monkeypatch.setattr(fit, "fit_role", fit_role)
    _, fits = fit.fit_kit("sky130", SIZES, tmp_path, jobs, ROOT)
    assert len(fits) == len(sizes.ROLES) * len(ngspice.corners("sky130", ROOT))
    assert peak.most == jobs


@pytest.mark.parametrize("jobs", [1, 2])
def test_gate_sweeps_run_at_most_the_given_jobs(tmp_path, monkeypatch, jobs):
    peak = Peak()

    def gate_sweep(kit_name, loaded, role, at, folder, root=None):
        with peak:
            return [(0.5, 1e-12, 1e-7)]

    monkeypatch.setattr(fit, "gate_sweep", gate_sweep)
    names = [at.name for at in ngspice.corners("sg13g2", ROOT)]
    loaded = sizes.load(ROOT / "design/sg13g2/sizes.toml")
    swept = fit.gate_sweeps("sg13g2", loaded, "pair", names, tmp_path, jobs, ROOT)
    assert list(swept) == names
    assert peak.most == jobs
