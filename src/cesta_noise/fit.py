# ========================================================================
# fit.py  K, alpha, gamma and gate current of each device role
# ========================================================================
import io
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, sizes
from .kits import kit as find_kit
from .netlist import role_subckt
from .sources import BOLTZMANN

EPSILON_0      = 8.8541878128e-12
RESIDUAL_LIMIT = 0.05
FLICKER_RATIO  = 100.0
WHITE_DECADES  = 2.0
FALLBACK_DECADES = 1.0
LEAST_DECADES  = 1.0
PLATEAU_DECADES = 0.5
SEARCH_STEPS   = 48
SWEEP_HZ       = (1e-3, 1e8)
WHITE_CEILING  = 1e7
PLATEAU_TOLERANCE = 0.03
CGG_HZ         = 10.0
OUTPUT_STEP_V  = 0.01


class FitError(RuntimeError):
    """A fit that cannot be made, or whose residual is over its limit."""


# ------------------------------------------------------------------------
# Operating points of the roles
# ------------------------------------------------------------------------
# Diode roles run with the drain on the gate; the others at a fixed |Vds| near the OTA's.
# The mirror roles are also measured with the drain at OUT's rest level.

ROLE_VDS     = {"pair": 0.3, "tail": 0.25}
MIRROR_ROLES = ("nmirror", "pmirror")


def role_current(loaded, role, corner_name):
    reference = loaded.i_ref_at(corner_name)
    tail = reference * loaded.devices["tail"].parallel / loaded.devices["bias"].parallel
    return {"pair": tail / 2, "nmirror": tail / 2, "pmirror": tail / 2, "tail": tail, "bias": reference}[role]


def is_pmos(model):
    return bool(re.search(r"pfet|pmos", model))


# ------------------------------------------------------------------------
# Oxide capacitance from the kit's model parameters
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Oxide:
    cox:       float
    file:      str
    parameter: str


def oxide(kit_name, model):
    """Cox = epsrox·ε0/tox, read from the model file of the device."""
    root = ngspice.pdk_root()
    if find_kit(kit_name).name == "sky130":
        path = root / "sky130A/libs.tech/combined/continuous/models_fet.spice"
        text = path.read_text()
        start = re.search(rf"^\.subckt\s+{re.escape(model)}\s", text, re.M)
        if not start:
            raise FitError(f"{path} has no subcircuit {model}")
        body = text[start.start():text.index(".ends", start.start())]
        tox = set(re.findall(r"\btoxe\s*=\s*([0-9.eE+-]+)", body))
        eps = set(re.findall(r"\bepsrox\s*=\s*([0-9.eE+-]+)", body))
        name = "toxe"
    else:
        path = root / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
        text = path.read_text()
        device = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}.get(model)
        if device is None:
            raise FitError(f"no oxide parameter is known for {model}")
        tox = set(re.findall(rf"\btoxo\s*=\s*'([0-9.eE+-]+)\*{device}_toxo'", text))
        eps = set(re.findall(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", text))
        name = "toxo"
    if len(tox) != 1 or len(eps) != 1:
        raise FitError(f"{path}: {name} of {model} is not one value ({sorted(tox)}), or epsrox is not ({sorted(eps)})")
    thickness, relative = float(tox.pop()), float(eps.pop())
    return Oxide(relative * EPSILON_0 / thickness, str(path), f"{name} = {thickness:g} m, epsrox = {relative:g}")


# ------------------------------------------------------------------------
# Spectrum fit
# ------------------------------------------------------------------------
# S_id = 4kT·γ·gm + gm²·K/(Cox·W·L·f^α)

@dataclass(frozen=True)
class Spectrum:
    k:           float
    alpha:       float
    gamma:       float
    white:       float
    corner_hz:   float
    residual:    float
    decades:     float
    flicker_hz:  tuple
    white_hz:    tuple


def _span(frequencies):
    return math.log10(max(frequencies) / min(frequencies)) if len(frequencies) > 1 else 0.0


def _plateau(f, rest, corner, decades=WHITE_DECADES):
    """The white plateau: from `decades` above the flicker corner while flat within 3%.

    Above it the density of a long series stack rises, because its inner nodes' capacitance
    stops holding their noise back, and above about 10 MHz the forced-voltage bench lifts it too.
    """
    candidates = np.flatnonzero((f >= corner * 10 ** decades) & (f <= WHITE_CEILING))
    if candidates.size == 0:
        raise FitError(f"no point of the sweep lies {decades:g} decades above the flicker corner")
    level = rest[candidates].min()
    flat = rest <= (1 + PLATEAU_TOLERANCE) * level
    first = last = int(candidates[np.argmin(rest[candidates])])
    while first - 1 >= candidates[0] and flat[first - 1]:
        first -= 1
    while last + 1 <= candidates[-1] and flat[last + 1]:
        last += 1
    plateau = np.zeros(f.shape, dtype=bool)
    plateau[first:last + 1] = True
    if _span(f[plateau]) < PLATEAU_DECADES:
        raise FitError(f"the white plateau {decades:g} decades above the flicker corner spans less than half a decade")
    return plateau


def fit_spectrum(frequency, s_id, gm, temp_k, cox, area_m2):
    """γ, K and α of a drain current noise density, with the fit's residual."""
    f, s = np.asarray(frequency, dtype=float), np.asarray(s_id, dtype=float)
    if f.shape != s.shape or f.size < 10 or np.any(~np.isfinite(s)) or np.any(s <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("the noise spectrum is empty, unsorted, or holds a value that is not positive")
    if not gm > 0:
        raise FitError(f"gm must be positive, not {gm}")

    white = float(np.min(s))
    amplitude = alpha = corner = 0.0
    for _ in range(4):
        flicker = s - white >= FLICKER_RATIO * white
        if _span(f[flicker]) < LEAST_DECADES:
            raise FitError("less than a decade of the sweep has flicker noise a hundred times the white level")
        slope, offset = np.polyfit(np.log(f[flicker]), np.log(s[flicker] - white), 1)
        alpha, amplitude = -slope, math.exp(offset)
        if alpha <= 0:
            raise FitError(f"the flicker region does not fall with frequency (alpha = {alpha:.3g})")
        corner = (amplitude / white) ** (1 / alpha)
        try:
            plateau, decades = _plateau(f, s - amplitude * f ** -alpha, corner), WHITE_DECADES
        except FitError:
            # A long stack with alpha below 1 has no plateau two decades up; one decade is recorded.
            plateau, decades = _plateau(f, s - amplitude * f ** -alpha, corner, FALLBACK_DECADES), FALLBACK_DECADES
        white = float(np.mean(s[plateau] - amplitude * f[plateau] ** -alpha))

    model = amplitude * f ** -alpha + white
    used = flicker | plateau
    residual = float(np.max(np.abs(model[used] / s[used] - 1)))
    gamma = white / (4 * BOLTZMANN * temp_k * gm)
    k = amplitude / gm ** 2 * cox * area_m2
    return Spectrum(k, alpha, gamma, white, corner, residual, decades, tuple(f[flicker]), tuple(f[plateau]))


def check_residual(residual, limit=RESIDUAL_LIMIT):
    if not math.isfinite(residual) or residual > limit:
        raise FitError(f"the fit's residual {residual:.2%} is over {limit:.0%}")
    return residual


def extreme_residuals(fits):
    """The fits with the largest and the smallest residual."""
    if not fits:
        raise FitError("no fit was made")
    ordered = sorted(fits, key=lambda entry: entry["residual"])
    return ordered[-1], ordered[0]


# ------------------------------------------------------------------------
# One role at one corner
# ------------------------------------------------------------------------

def deck(kit_name, device, current, vds, at, out_level=None):
    """The body of the single-device run: bias search, operating point, noise, Cgg.

    With out_level, the drain is then moved to that level with the gate held, for gout.
    """
    pmos = is_pmos(device.model)
    rail = at.vdd if pmos else 0.0
    sign = -1.0 if pmos else 1.0
    diode = vds is None
    lines = [role_subckt(device, find_kit(kit_name).length),
             f"vsrc s  0 dc {rail:g}",
             f"vg   g  0 dc {rail:g} ac 1",
             f"vd   d  0 dc {rail + sign * (vds or 0.0):g}",
             f"xdut d g s s ota_{device.role}",
             "hprobe out 0 vd 1",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set low = 0",
             f"set high = {at.vdd:g}"]

    # bisection on |Vgs| for the role current
    lines += [f"repeat {SEARCH_STEPS}",
              "  let middle = ($low + $high) / 2",
              f"  let gate = {rail:g} + {sign:g} * middle",
              "  set gatevalue = \"$&gate\"",
              "  alter vg dc = $gatevalue"]
    if diode:
        lines.append("  alter vd dc = $gatevalue")
    lines += ["  op",
              f"  if abs(i(vd)) > {current:.6e}",
              "    set high = \"$&middle\"",
              "  else",
              "    set low = \"$&middle\"",
              "  end",
              "end",
              "op",
              "let id_a = abs(i(vd))",
              "let ig_a = abs(i(vg))",
              "let vgs_v = abs(v(g) - v(s))",
              "let vds_v = abs(v(d) - v(s))",
              "print id_a ig_a vgs_v vds_v",
              f"noise v(out) vg dec 20 {SWEEP_HZ[0]:g} {SWEEP_HZ[1]:g}",
              "setplot previous",
              "wrdata spectrum.txt onoise_spectrum inoise_spectrum"]

    # gate capacitance, the drain, source and bulk AC-grounded
    lines += [f"ac lin 1 {CGG_HZ:g} {CGG_HZ:g}",
              f"let cgg_f = imag(-i(vg)) / (2 * pi * {CGG_HZ:g})",
              "print cgg_f"]

    # output conductance, three operating points around the output level
    if out_level is not None:
        half = OUTPUT_STEP_V / 2
        lines += [f"dc vd {out_level - half:.6f} {out_level + half:.6f} {half:.6f}",
                  "let out_points = length(i(vd))",
                  "let id_out_a = abs(i(vd)[1])",
                  "let vds_out_v = abs(v(d)[1] - v(s)[1])",
                  "let gout_s = abs((i(vd)[2] - i(vd)[0]) / (v(d)[2] - v(d)[0]))",
                  "print out_points id_out_a vds_out_v gout_s"]
    lines.append(".endc")
    return "\n".join(lines)


def fit_role(kit_name, loaded, role, at, folder, root=None):
    device = loaded.devices[role]
    current = role_current(loaded, role, at.name)
    out_level = loaded.out_rest_v if role in MIRROR_ROLES else None
    if out_level is not None and not 0 < out_level < at.vdd:
        raise FitError(f"{role} at {at.name}: the output level {out_level:g} V lies outside the {at.vdd:g} V supply")
    log = ngspice.run(kit_name, at, deck(kit_name, device, current, ROLE_VDS.get(role), at, out_level), folder,
                      title=f"fit of {role}", root=root)
    point = ngspice.values(log, ["id_a", "ig_a", "vgs_v", "vds_v", "cgg_f"])
    if abs(point["id_a"] / current - 1) > 1e-3:
        raise FitError(f"{role} at {at.name}: the bias search reached {point['id_a']:.4g} A, not {current:.4g} A")
    if not point["cgg_f"] > 0:
        raise FitError(f"{role} at {at.name}: the gate capacitance {point['cgg_f']:.4g} F is not positive")
    output = {}
    if out_level is not None:
        output = ngspice.values(log, ["out_points", "id_out_a", "vds_out_v", "gout_s"])
        if output.pop("out_points") != 3:
            raise FitError(f"{role} at {at.name}: the output conductance run did not give three operating points")
        if not (output["gout_s"] > 0 and output["id_out_a"] > 0):
            raise FitError(f"{role} at {at.name}: the output point gives {output['id_out_a']:.4g} A "
                           f"and {output['gout_s']:.4g} S, not both positive")
    data = ngspice.table(Path(folder, "spectrum.txt"), ["frequency", "onoise_spectrum", "inoise_spectrum"])
    frequency = np.array(data["frequency"])
    s_id = np.array(data["onoise_spectrum"]) ** 2
    gm = data["onoise_spectrum"][0] / data["inoise_spectrum"][0]

    oxide_of = oxide(kit_name, device.model)
    area = device.area_um2 * 1e-12
    spectrum = fit_spectrum(frequency, s_id, gm, at.temp + 273.15, oxide_of.cox, area)
    return {"role": role, "corner": at.name, "model": device.model,
            "unit_w_um": device.w_um, "unit_l_um": device.l_um, "parallel": device.parallel, "series": device.series,
            "total_w_um": device.w_um * device.parallel, "total_l_um": device.l_um * device.series,
            "id_a": point["id_a"], "vgs_v": point["vgs_v"], "vds_v": point["vds_v"], "gm_s": gm,
            "ig_a": point["ig_a"], "gamma": spectrum.gamma, "k_v2f": spectrum.k, "alpha": spectrum.alpha,
            "white_a2_hz": spectrum.white, "flicker_corner_hz": spectrum.corner_hz,
            "residual": spectrum.residual, "white_decades": spectrum.decades, "cox_f_m2": oxide_of.cox, "cox_file": oxide_of.file,
            "cox_parameter": oxide_of.parameter, "i_ref_a": loaded.i_ref_at(at.name), "i_role_a": current,
            "cgg_f": point["cgg_f"], **output,
            "frequency": frequency, "s_id": s_id, "amplitude": spectrum.k * gm ** 2 / (oxide_of.cox * area)}


# ------------------------------------------------------------------------
# Every role at every corner
# ------------------------------------------------------------------------

def default_jobs():
    """Half the cores, so that other runs on a shared machine keep the rest."""
    return max(1, (os.cpu_count() or 1) // 2)


def fit_kit(kit_name, sizes_path, work, jobs=None, root=None):
    loaded = sizes.load(sizes_path, kit_name)
    corners = ngspice.corners(kit_name, root)
    loaded.check_corners([at.name for at in corners])
    runs = [(role, at) for role in sizes.ROLES for at in corners]
    with ThreadPoolExecutor(max_workers=min(len(runs), jobs or default_jobs())) as pool:
        futures = [pool.submit(fit_role, kit_name, loaded, role, at, Path(work, f"{role}_{at.name}"), root)
                   for role, at in runs]
        fits = [future.result() for future in futures]
    largest, _ = extreme_residuals(fits)
    try:
        check_residual(largest["residual"])
    except FitError as error:
        raise FitError(f"{largest['role']} at {largest['corner']}: {error}") from None
    return loaded, fits


# ------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------

def _value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return f"{value:.6e}" if isinstance(value, float) else str(value)


FIELDS = ("role", "corner", "model", "unit_w_um", "unit_l_um", "parallel", "series", "total_w_um", "total_l_um",
          "id_a", "vgs_v", "vds_v", "gm_s", "ig_a", "gamma", "k_v2f", "alpha", "white_a2_hz", "flicker_corner_hz",
          "white_decades", "residual", "cox_f_m2", "cox_file", "cox_parameter", "i_ref_a", "i_role_a", "cgg_f")
OUTPUT_FIELDS = ("vds_out_v", "id_out_a", "gout_s")


def document(kit_name, sizes_name, fits):
    """The text of fit.toml: one [[fit]] table a role and corner, in the order of roles and corners."""
    root = str(ngspice.pdk_root())
    libraries = [str(path).replace(root, "$PDK_ROOT", 1) for path in ngspice.model_libraries(kit_name)]
    lines = [f"# Generated by `cesta-noise fit --kit {kit_name}` from {sizes_name}; not edited.",
             "# " + "=" * 72,
             f"# fit.toml  fitted noise constants of the {kit_name} roles",
             "# " + "=" * 72,
             "",
             f'kit             = "{kit_name}"',
             f'sizes           = "{sizes_name}"',
             "model_libraries = ["]
    lines += [f"    {_value(name)}," for name in libraries]
    lines += ["]",
              f"residual_limit  = {RESIDUAL_LIMIT}",
              f"largest         = {max(entry['residual'] for entry in fits):.6e}"]
    for entry in fits:
        lines += ["", "[[fit]]"]
        for name in FIELDS + (OUTPUT_FIELDS if entry["role"] in MIRROR_ROLES else ()):
            value = entry[name]
            if name == "cox_file":
                value = value.replace(root, "$PDK_ROOT", 1)
            lines.append(f"{name:<17} = {_value(value)}")
    return "\n".join(lines) + "\n"


def publish(files):
    """Write each path's text or bytes under a temporary name, then move them all into place."""
    staged = []
    try:
        for path, content in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_name(f".{path.name}.{os.getpid()}.part")
            staged.append((temporary, path))
            if isinstance(content, str):
                temporary.write_text(content)
            else:
                temporary.write_bytes(content)
    except BaseException:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, path in staged:
        os.replace(temporary, path)


def plot(kit_name, fits):
    """One PNG a role, by file name: simulated and fitted S_id at every corner."""
    try:
        import matplotlib
    except ImportError:
        raise FitError("--plots needs matplotlib (pip install \".[plot]\")") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    images = {}
    for role in sizes.ROLES:
        figure, axes = pyplot.subplots(figsize=(6.0, 4.0), dpi=80)
        for entry in (entry for entry in fits if entry["role"] == role):
            f = entry["frequency"]
            line, = axes.loglog(f, entry["s_id"], linewidth=1.2, label=f"{entry['corner']} ngspice")
            model = entry["amplitude"] * f ** -entry["alpha"] + entry["white_a2_hz"]
            axes.loglog(f, model, linestyle="--", color=line.get_color(), linewidth=0.9, label=f"{entry['corner']} fit")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("S_id (A²/Hz)")
        axes.set_title(f"{kit_name} {role}: drain current noise")
        axes.grid(True, which="major", linewidth=0.3)
        axes.legend(fontsize=6, ncol=2)
        figure.tight_layout()
        image = io.BytesIO()
        figure.savefig(image, format="png", metadata={"Software": None})
        pyplot.close(figure)
        images[f"fit_{kit_name}_{role}.png"] = image.getvalue()
    return images


# ------------------------------------------------------------------------
# Gate current against gate-source voltage
# ------------------------------------------------------------------------

def gate_sweep(kit_name, loaded, role, at, folder, root=None, start=0.2, stop=0.7, step=0.05):
    """|I_g| of a role device against |Vgs| at |Vds| of its role, from one .dc run."""
    device = loaded.devices[role]
    pmos = is_pmos(device.model)
    rail = at.vdd if pmos else 0.0
    sign = -1.0 if pmos else 1.0
    vds = ROLE_VDS.get(role, 0.3)
    body = "\n".join([role_subckt(device, find_kit(kit_name).length),
                      f"vsrc s 0 dc {rail:g}",
                      f"vg   g 0 dc {rail:g}",
                      f"vd   d 0 dc {rail + sign * vds:g}",
                      f"xdut d g s s ota_{device.role}",
                      ".control",
                      "set wr_singlescale",
                      "set wr_vecnames",
                      f"dc vg {rail + sign * start:g} {rail + sign * stop:g} {sign * step:g}",
                      "let vgs_v = abs(v(g) - v(s))",
                      "let ig_a = abs(i(vg))",
                      "let id_a = abs(i(vd))",
                      "wrdata gate.txt vgs_v ig_a id_a",
                      ".endc"])
    ngspice.run(kit_name, at, body, folder, title=f"gate current of {role}", root=root)
    data = ngspice.table(Path(folder, "gate.txt"), ["vgs_v", "ig_a", "id_a"])
    return list(zip(data["vgs_v"], data["ig_a"], data["id_a"]))


def gate_sweeps(kit_name, loaded, role, names, work, jobs=None, root=None):
    """gate_sweep at each named corner, each in its own folder under work."""
    names = list(names)
    with ThreadPoolExecutor(max_workers=min(len(names), jobs or default_jobs())) as pool:
        futures = {name: pool.submit(gate_sweep, kit_name, loaded, role, ngspice.corner(kit_name, name, root),
                                     Path(work, f"gate_{role}_{name}"), root)
                   for name in names}
    return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------
# Report tables
# ------------------------------------------------------------------------

def _rst_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def tables(kit_name, sizes_path, fits, gate=None):
    """reStructuredText tables of the fits, and of the pair's gate current where given."""
    lines = [f".. Generated by `cesta-noise fit --kit {kit_name} --report` from {sizes_path}; not edited.", ""]
    header = ["Role", "Corner", "Id (nA)", "Vgs magnitude (V)", "gm (uS)", "Cgg (pF)", "gamma", "K (V²F)", "alpha",
              "Corner (Hz)", "Ig (pA)", "Residual (%)"]
    rows = [[entry["role"], entry["corner"], f"{entry['id_a'] * 1e9:.1f}", f"{entry['vgs_v']:.3f}",
             f"{entry['gm_s'] * 1e6:.3f}", f"{entry['cgg_f'] * 1e12:.3f}", f"{entry['gamma']:.3f}",
             f"{entry['k_v2f']:.3e}", f"{entry['alpha']:.3f}",
             f"{entry['flicker_corner_hz']:.3g}" + ("*" if entry["white_decades"] < WHITE_DECADES else ""),
             f"{entry['ig_a'] * 1e12:.3g}", f"{entry['residual'] * 100:.2f}"] for entry in fits]
    lines += _rst_table(f"Fitted constants on {kit_name}", header, rows)

    # mirror outputs
    header = ["Role", "Corner", "Vds magnitude (V)", "Id (nA)", "gout (nS)", "Id/gout (V)"]
    rows = [[entry["role"], entry["corner"], f"{entry['vds_out_v']:.3f}", f"{entry['id_out_a'] * 1e9:.1f}",
             f"{entry['gout_s'] * 1e9:.4g}", f"{entry['id_out_a'] / entry['gout_s']:.4g}"]
            for entry in fits if entry["role"] in MIRROR_ROLES]
    title = f"Output conductance of the mirrors on {kit_name}, gate at its diode voltage"
    lines += [""] + _rst_table(title, header, rows)
    if gate:
        corners_of = list(gate)
        voltages = [point[0] for point in gate[corners_of[0]]]
        rows = [[f"{vgs:.2f}"] + [f"{gate[name][i][1] * 1e12:.3g}" for name in corners_of]
                for i, vgs in enumerate(voltages)]
        lines += [""] + _rst_table(f"Gate current of the input pair on {kit_name} (pA)",
                                   ["Vgs magnitude (V)"] + corners_of, rows)
    return "\n".join(lines) + "\n"
