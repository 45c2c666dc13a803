# ========================================================================
# checks.py  spacing and input-symmetry checks of drawn shapes
# ========================================================================
import klayout.db as db

from blocks import BESIDE, SPACING


def spacing_faults(shapes):
    """Places where metal of two different nets comes closer than its minimum spacing."""
    faults = []
    for layer, spacing in SPACING.items():
        regions = net_regions(shapes, layer)
        nets = sorted(regions)
        for index, net in enumerate(nets):
            grown = regions[net].sized(spacing - 1)
            for other in nets[index + 1:]:
                touch = grown & regions[other]
                if not touch.is_empty():
                    faults.append(f"{layer}: {net} and {other} at {touch.bbox().center().to_dtype(0.001)} um")
    return faults


def net_regions(shapes, layer):
    regions = {}
    for kind, shape, net in shapes:
        if kind == layer and net is not None:
            regions.setdefault(net, db.Region()).insert(shape)
    return {net: region.merged() for net, region in regions.items()}


def input_faults(shapes, centre, turned):
    """INN and INP must have equal metal on every layer, like neighbours and none of OUT or VDD.

    Where the pair's array is its own image turned about its centre, INP must also be
    exactly INN turned about that centre.
    """
    turn = db.Trans(2, False, 2 * centre.x, 2 * centre.y)
    swap = {"INN": "INP", "INP": "INN", "X1": "X2", "X2": "X1"}
    faults = []
    for layer in ("met1", "via1", "met2", "via2", "met3", "via3", "met4"):
        regions = net_regions(shapes, layer)
        inn, inp = regions.get("INN", db.Region()), regions.get("INP", db.Region())
        if inn.area() != inp.area():
            faults.append(f"{layer}: INN has {inn.area() / 1e6:g} um2 but INP {inp.area() / 1e6:g} um2")
        if turned and not (inn.transformed(turn) ^ inp).is_empty():
            faults.append(f"{layer}: INP is not INN turned about the pair's centre")
        if layer.startswith("via"):
            continue
        beside = {}
        for name, region in (("INN", inn), ("INP", inp)):
            grown = region.sized(BESIDE)
            beside[name] = {net for net, other in regions.items() if net != name and not (grown & other).is_empty()}
        for name in ("OUT", "VDD"):
            if name in beside["INN"] | beside["INP"]:
                faults.append(f"{layer}: {name} runs beside an input")
        if {swap.get(net, net) for net in beside["INN"]} != beside["INP"]:
            faults.append(f"{layer}: INN runs beside {sorted(beside['INN'])} but INP beside {sorted(beside['INP'])}")
    return faults
