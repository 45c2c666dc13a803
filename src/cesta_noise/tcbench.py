# ========================================================================
# tcbench.py  bioamp benches with res_xhigh_po scaled by its TC
# ========================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import biascell, ngspice

KIT           = "sky130"
FAMILY        = biascell.RESISTOR_FAMILY
# leff = l - this, as the kit's res_xhigh_po model takes it
LENGTH_TRIM   = 0.0592
RUN_TIMEOUT_S = 1800
ENVIRONMENT   = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")


class TcBenchError(RuntimeError):
    """A TC bench that cannot be built from its inputs or whose run failed."""


# ------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------

LENGTH = re.compile(r"(?<![\w.])(l\s*=\s*)([0-9.]+(?:e[-+]?[0-9]+)?)(u?)(?![\w.])", re.I)


def _logical(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scaled_length(l_um, factor):
    """The drawn length whose body, l - LENGTH_TRIM, is factor times that of l_um."""
    if not l_um > LENGTH_TRIM:
        raise TcBenchError(f"a {FAMILY} resistor of l = {l_um:g} um has no body to scale")
    return LENGTH_TRIM + factor * (l_um - LENGTH_TRIM)


def scale_resistors(text, factor):
    """(the netlist with every res_xhigh_po body scaled by factor, the number of resistors scaled).

    An instance of the family without exactly one l= is refused.
    """
    if not (isinstance(factor, float) and math.isfinite(factor) and factor > 0):
        raise TcBenchError(f"the TC factor must be positive and finite, not {factor!r}")
    out, count = [], 0
    for number, line in enumerate(_logical(text), 1):
        words = line.split()
        instance = bool(words) and words[0][:1] in "xX" and not line.lstrip().startswith("*")
        if instance and any(word.lower().startswith(FAMILY) for word in words[1:]):
            found = LENGTH.findall(line)
            if len(found) != 1:
                raise TcBenchError(f"netlist line {number}: a {FAMILY} instance with {len(found)} l= values, "
                                   f"not one: {line.strip()}")
            line = LENGTH.sub(lambda match: f"{match[1]}{scaled_length(float(match[2]), factor):.9g}{match[3]}",
                              line)
            count += 1
        out.append(line)
    if count == 0:
        raise TcBenchError(f"the netlist holds no {FAMILY} resistor to scale")
    return "\n".join(out) + "\n", count


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

def bench_body(text):
    """The bench deck's lines after its title, without .end, .GLOBAL and comment lines of xschem."""
    lines = text.splitlines()
    if not lines or not any(line.strip().lower() == ".control" for line in lines):
        raise TcBenchError("the bench deck has no .control block")
    body = [line for line in lines[1:] if line.strip().lower() not in (".end",)
            and not line.lower().startswith(".global")]
    return "\n".join(body) + "\n"


def deck(header, netlist, bench_text, corner, factor, count):
    return "\n".join([f"* bioamp TC bench at {corner}: {count} res_xhigh_po bodies scaled by {factor:.6f}",
                      f".include {header}", f".include {netlist}", "", bench_body(bench_text).rstrip(),
                      ".end"]) + "\n"


# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------

def environment(values=None):
    values = os.environ if values is None else values
    missing = [name for name in ENVIRONMENT if not values.get(name)]
    if missing:
        raise TcBenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: values[name] for name in ENVIRONMENT}


def run(bench, root=None, values=None):
    """Scale the cell's resistors at the corner, run the bench deck on it and return its log."""
    found = environment(values)
    folder = Path(found["SIGNOFF_DIR"])
    try:
        factor = biascell.resistor_tc_factor(KIT, found["SIGNOFF_CORNER"], root)
        netlist = Path(found["SIGNOFF_NETLIST"]).read_text()
        bench_text = Path(bench).read_text()
    except (OSError, biascell.BiasCellError, ngspice.NgspiceError) as error:
        raise TcBenchError(str(error)) from None
    scaled, count = scale_resistors(netlist, factor.factor)
    (folder / "scaled.spice").write_text(scaled)
    (folder / "tc.sp").write_text(deck(found["SIGNOFF_HEADER"], "scaled.spice", bench_text, factor.corner,
                                       factor.factor, count))
    (folder / ".spiceinit").write_text("\n".join(ngspice.spiceinit(KIT)) + "\n")
    try:
        log = ngspice.execute(KIT, folder, "tc.sp", RUN_TIMEOUT_S)
    except ngspice.NgspiceError as error:
        raise TcBenchError(str(error)) from None
    return factor, count, log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cesta_noise.tcbench")
    parser.add_argument("bench", help="the TC bench deck that xschem netlisted")
    args = parser.parse_args(argv)
    print(f"module: {Path(__file__).resolve()}")
    try:
        factor, count, log = run(args.bench)
    except TcBenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"resistors_scaled = {count}")
    print(f"rs_factor_tc = {factor.factor:.6f}")
    for line in log.splitlines():
        if re.match(r"^\s*\w+\s*=\s*\S+\s*$", line) and not line.lstrip().startswith(("*", "resistors", "rs_")):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
