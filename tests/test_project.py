# ========================================================================
# test_project.py  finding the project from the working folder
# ========================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cesta_noise import cli, fit, ngspice

ROOT = Path(__file__).resolve().parent.parent


def faked_fit_kit(calls):
    def fit_kit(kit_name, sizes_path, work, jobs=None, root=None):
        calls.append({"sizes": Path(sizes_path), "work": Path(work), "jobs": jobs, "root": root})
        raise fit.FitError("stopped after the call")
    return fit_kit


# ------------------------------------------------------------------------
# Search from the working folder
# ------------------------------------------------------------------------

def test_project_is_found_from_a_subfolder(monkeypatch):
    monkeypatch.chdir(ROOT / "tests" / "cases")
    assert ngspice.project("sky130") == ROOT
    assert [at.name for at in ngspice.corners("sg13g2")][0] == "tt"
    assert "gmin=" in ngspice.options("sky130")


def test_no_project_outside_the_repository(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for call in (lambda: ngspice.project("sky130"), lambda: ngspice.corners("sky130"),
                 lambda: ngspice.corner("sg13g2", "tt"), lambda: ngspice.options("sky130")):
        with pytest.raises(ngspice.NgspiceError, match=f"no cesta-noise project found from {tmp_path}"):
            call()


def test_given_project_must_hold_the_specification(tmp_path):
    assert ngspice.project("sg13g2", ROOT) == ROOT
    with pytest.raises(ngspice.NgspiceError, match=f"no cesta-noise project at {tmp_path}"):
        ngspice.project("sky130", tmp_path)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

@pytest.mark.parametrize("command", ["fit", "gate"])
def test_commands_outside_a_project_say_so(tmp_path, monkeypatch, capsys, command):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(fit, "fit_kit", faked_fit_kit([]))
    assert cli.main([command, "--kit", "sky130"]) == 2
    assert f"no cesta-noise project found from {tmp_path}" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_fit_from_a_subfolder_uses_the_project_files(tmp_path, monkeypatch):
    calls = []
    monkeypatch.chdir(ROOT / "doc")
    monkeypatch.setattr(fit, "fit_kit", faked_fit_kit(calls))
    assert cli.main(["fit", "--kit", "sky130", "--jobs", "2", "--out", str(tmp_path / "fit.toml")]) == 2
    assert calls == [{"sizes": ROOT / "design/sky130/sizes.toml", "work": ROOT / "build/sky130/fit", "jobs": 2,
                      "root": ROOT}]


def test_fit_takes_the_project_option(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(fit, "fit_kit", faked_fit_kit(calls))
    assert cli.main(["fit", "--kit", "sg13g2", "--project", str(ROOT), "--out", str(tmp_path / "fit.toml")]) == 2
    assert calls[0]["root"] == ROOT and calls[0]["sizes"] == ROOT / "design/sg13g2/sizes.toml"

    assert cli.main(["fit", "--kit", "sg13g2", "--project", str(tmp_path)]) == 2
    assert f"no cesta-noise project at {tmp_path}" in capsys.readouterr().err
    assert len(calls) == 1


def test_gate_from_a_subfolder_reads_the_project_corners(tmp_path, monkeypatch, capsys):
    seen = {}

    def gate_sweeps(kit_name, loaded, role, names, work, jobs=1, root=None):
        seen.update(names=list(names), work=Path(work), root=root, sizes=loaded.path)
        return {name: [(0.5, 1e-12, 1e-7)] for name in names}

    monkeypatch.chdir(ROOT / "tests")
    monkeypatch.setattr(fit, "gate_sweeps", gate_sweeps)
    assert cli.main(["gate", "--kit", "sg13g2"]) == 0
    assert seen == {"names": [at.name for at in ngspice.corners("sg13g2", ROOT)], "work": ROOT / "build/sg13g2/gate",
                    "root": ROOT, "sizes": ROOT / "design/sg13g2/sizes.toml"}
    assert "ig_pair_tt_vgs0p500 = 1.0000e-12" in capsys.readouterr().out


# ------------------------------------------------------------------------
# Package installed outside the project
# ------------------------------------------------------------------------

def installed(tmp_path):
    site = tmp_path / "site-packages"
    shutil.copytree(ROOT / "src" / "cesta_noise", site / "cesta_noise",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return site


def python(site, code, folder):
    return subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, {str(site)!r}); {code}"],
                          cwd=folder, capture_output=True, text=True, timeout=60)


def test_installed_package_finds_the_project_from_the_working_folder(tmp_path):
    site = installed(tmp_path)
    code = "from cesta_noise import ngspice; print(len(ngspice.corners('sky130')), ngspice.project('sky130'))"
    for folder in (ROOT, ROOT / "design" / "sky130"):
        done = python(site, code, folder)
        assert done.returncode == 0, done.stderr[-2000:]
        assert done.stdout.split() == [str(len(ngspice.corners("sky130", ROOT))), str(ROOT)]


def test_installed_command_outside_a_project_says_so(tmp_path):
    site = installed(tmp_path)
    outside = tmp_path / "elsewhere"
    outside.mkdir()
    done = python(site, "from cesta_noise import cli; sys.exit(cli.main(['fit', '--kit', 'sky130']))", outside)
    assert done.returncode == 2
    assert f"cesta-noise: no cesta-noise project found from {outside}" in done.stderr
    assert list(outside.iterdir()) == []
