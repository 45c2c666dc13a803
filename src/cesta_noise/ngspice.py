# ========================================================================
# ngspice.py  batch ngspice runs at the specification's corners
# ========================================================================
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kits import kit as find_kit

LIMITS = "signoff/bioamp_{kit}.limits.toml"


class NgspiceError(RuntimeError):
    """A run that failed, or output that could not be read in full."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"
    params:  dict = field(default_factory=dict)


# ------------------------------------------------------------------------
# Project
# ------------------------------------------------------------------------

def project(kit_name, folder=None):
    """The project folder: folder when given, else the nearest one up from the working folder."""
    limits = LIMITS.format(kit=find_kit(kit_name).name)
    if folder is not None:
        folder = Path(folder).resolve()
        if not (folder / limits).is_file():
            raise NgspiceError(f"no cesta-noise project at {folder}: it holds no {limits}")
        return folder
    start = Path.cwd()
    for candidate in (start, *start.parents):
        if (candidate / limits).is_file():
            return candidate
    raise NgspiceError(f"no cesta-noise project found from {start}: no folder from there up holds {limits} "
                       f"(run from the project or give --project DIR)")


# ------------------------------------------------------------------------
# Specification and configuration
# ------------------------------------------------------------------------

def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise NgspiceError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise NgspiceError(f"{path}: not valid TOML: {error}") from None


def corners(kit_name, root=None):
    """The corners of the kit's locked specification."""
    table = _toml(project(kit_name, root) / LIMITS.format(kit=kit_name))
    found = []
    for entry in table.get("corner", []):
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                            dict(entry.get("params", {}))))
    if not found:
        raise NgspiceError(f"the specification of {kit_name} names no corner")
    return found


def corner(kit_name, name, root=None):
    for entry in corners(kit_name, root):
        if entry.name == name:
            return entry
    raise NgspiceError(f"the specification of {kit_name} has no corner {name}")


def options(kit_name, root=None):
    """The [spice] options of the kit's sign-off configuration, gmin among them."""
    path = project(kit_name, root) / f"signoff/bioamp_{kit_name}.toml"
    text = _toml(path).get("spice", {}).get("options", "")
    if "gmin=" not in text.replace(" ", ""):
        raise NgspiceError(f"signoff/bioamp_{kit_name}.toml states no gmin in [spice] options")
    return text


# ------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise NgspiceError("PDK_ROOT is not set to the folder of the process kits")
    return Path(root)


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise NgspiceError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


SKY130_LIBRARY    = "sky130A/libs.tech/combined/sky130.lib.spice"
SG13G2_MODELS     = "ihp-sg13g2/libs.tech/ngspice/models"
SG13G2_LIBRARIES  = ("MOSlv", "MOShv", "RES", "CAP", "HBT")


def model_libraries(kit_name):
    """The model library files that model_lines loads."""
    root = pdk_root()
    if find_kit(kit_name).name == "sky130":
        return [root / SKY130_LIBRARY]
    return [root / SG13G2_MODELS / f"corner{name}.lib" for name in SG13G2_LIBRARIES]


def model_lines(kit_name, at):
    """The lines that load the kit's models at a corner, passive corners included."""
    libraries = model_libraries(kit_name)
    if find_kit(kit_name).name == "sky130":
        lines = "\n".join(_section(libraries[0], at.process))
        if at.res != "typ" or at.cap != "typ":
            # The kit pairs its passive corners with typical devices only, so they are swapped in here.
            lines = lines.replace("res_nom", f"res_{at.res}").replace("cap_nom", f"cap_{at.cap}")
            lines = lines.replace("res_typical__cap_typical", f"res_{at.res}__cap_{at.cap}")
        return lines.split("\n")
    sections = {"MOSlv": f"mos_{at.process}", "MOShv": f"mos_{at.process}", "RES": f"res_{at.res}",
                "CAP": f"cap_{at.cap}", "HBT": f"hbt_{at.hbt}"}
    return [f".lib {path} {sections[name]}" for name, path in zip(SG13G2_LIBRARIES, libraries)]


def spiceinit(kit_name):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    if find_kit(kit_name).name == "sky130":
        return lines + ["set ngbehavior=hsa"]
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice"
    lines += [f"osdi {path}" for path in sorted((folder / "osdi").glob("*.osdi"))]
    return lines + [f"setcs sourcepath = ( $sourcepath {folder / 'models'} )"]


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"could not find a valid modelname|unable to open|^undefined parameter", re.I | re.M)


def run(kit_name, at, body, folder, title="cesta-noise run", timeout=600, root=None):
    """Run a deck body at a corner in its own folder; the log's text, or an NgspiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit(kit_name)) + "\n")
    header = model_lines(kit_name, at) + [f".temp {at.temp:g}", f".option {options(kit_name, root)}",
                                          f".param vdd={at.vdd:g}"]
    header += [f".param {name}={value}" for name, value in at.params.items()]
    deck = folder / "deck.sp"
    deck.write_text(f"{title} at {at.name}\n" + "\n".join(header) + "\n" + body.rstrip() + "\n.end\n")

    return execute(kit_name, folder, deck.name, timeout)


def execute(kit_name, folder, deck, timeout=600):
    """Run a deck that lies in folder beside its .spiceinit; the log, or an NgspiceError.

    A deck that loads no kit models is run with kit_name None.
    """
    folder = Path(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    if kit_name is not None:
        env["PDK"] = find_kit(kit_name).pdk
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=env)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice did not finish in {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise NgspiceError(f"ngspice failed in {folder}: {'; '.join(bad[:3]) or f'exit code {done.returncode}'}")
    return log


def values(text, names):
    """The numbers printed as `name = number` for each name, exactly once each."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if len(matches) != 1:
            raise NgspiceError(f"ngspice printed {name} {len(matches)} times, not once")
        try:
            number = float(matches[0])
        except ValueError:
            raise NgspiceError(f"ngspice printed {name} = {matches[0]!r}, which is not a number") from None
        if not math.isfinite(number):
            raise NgspiceError(f"ngspice printed {name} = {matches[0]}")
        found[name] = number
    return found


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().strip().split("\n")]
    except FileNotFoundError:
        raise NgspiceError(f"{path}: ngspice wrote no data file") from None
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise NgspiceError(f"{path}: no vector {', '.join(missing)}")
    if not rows:
        raise NgspiceError(f"{path}: no data rows")
    data = {name: [] for name in columns}
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise NgspiceError(f"{path}: line {number} has {len(row)} fields, not {len(header)}")
        for name in columns:
            try:
                value = float(row[header.index(name)])
            except ValueError:
                raise NgspiceError(f"{path}: line {number}: {row[header.index(name)]!r} is not a number") from None
            if not math.isfinite(value):
                raise NgspiceError(f"{path}: line {number}: {name} is {value}")
            data[name].append(value)
    return data
