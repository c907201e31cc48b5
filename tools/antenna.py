"""Antenna ratios of a drawn GDS against the kit's rules, as its Magic technology file writes them."""
import os
import re
import sys

import klayout.db as db

TECH = "sky130A/libs.tech/magic/sky130A.tech"

# GDS layers, drawing purpose
GDS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
       "mcon": (67, 44), "m1": (68, 20), "v1": (68, 44), "m2": (69, 20), "v2": (69, 44),
       "m3": (70, 20), "v3": (70, 44), "capm": (89, 44), "m4": (71, 20), "v4": (71, 44),
       "m5": (72, 20)}

# Process steps in order: the layer etched, the Magic name of its antenna rule and of its height.
# Each step checks the nets as they stand once that layer is etched (Magic's partial model).
STEPS = (("poly", "poly", "allpoly"), ("licon", "allcont", None), ("li", "li", "allli"),
         ("mcon", "mcon", None), ("m1", "m1", "allm1"), ("v1", "v1", None), ("m2", "m2", "allm2"),
         ("v2", "v2", None), ("m3", "m3", "allm3"), ("v3", "v3", None), ("m4", "m4", "allm4"),
         ("v4", "v4", None), ("m5", "m5", "allm5"))

POSITION = {step: position for position, (step, _, _) in enumerate(STEPS)}

# conductor joins, each with the step that makes it; every step's layer is in one
JOINS = (("gate", "poly", "poly"), ("poly", "licon", "licon"), ("diode", "licon", "licon"),
         ("licon", "li", "li"), ("li", "mcon", "mcon"), ("mcon", "m1", "m1"), ("m1", "v1", "v1"),
         ("v1", "m2", "m2"), ("m2", "v2", "v2"), ("v2", "m3", "m3"), ("m3", "v3_m3", "v3"),
         ("capm", "v3_capm", "v3"), ("v3_m3", "v3", "v3"), ("v3_capm", "v3", "v3"),
         ("v3_m3", "m4", "m4"), ("v3_capm", "m4", "m4"),
         ("m4", "v4", "v4"), ("v4", "m5", "m5"))


class AntennaError(Exception):
    pass


def kit_rules(path):
    """Antenna rules and layer heights from the kit's Magic technology file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise AntennaError(f"cannot read the kit's technology file: {error}")
    rules, heights = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "antenna" and words[2] in ("sidewall", "surface"):
            # antenna LAYERS STYLE RATIO [DIODE_OFFSET DIODE_SLOPE | none]
            ratio = float(words[3])
            diode = None if words[4:5] in ([], ["none"]) else (float(words[4]), float(words[5]))
            for name in words[1].split(","):
                rules[name] = (words[2], ratio, diode)
        elif len(words) == 4 and words[0] == "height":
            heights[words[1]] = float(words[3])
    for _, rule, height in STEPS:
        if rule not in rules:
            raise AntennaError(f"no antenna rule for {rule} in the kit's technology file")
        if rules[rule][0] == "sidewall" and height not in heights:
            raise AntennaError(f"no height for {height} in the kit's technology file")
    return rules, heights


# Smallest diode (um2) that raises the limit; the kit's technology LEF writes the same curve.
DIODE_AREA = 0.0125


def limit(rule, diode_area):
    """Largest ratio allowed: with a diode on the net, RATIO + DIODE_OFFSET + DIODE_SLOPE x area."""
    _, ratio, diode = rule
    if diode is None or diode_area < DIODE_AREA:
        return ratio
    offset, slope = diode
    return ratio + offset + slope * diode_area


def layers(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise AntennaError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AntennaError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    found = {}
    for name, (layer, datatype) in GDS.items():
        index = layout.find_layer(layer, datatype)
        found[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        found[name].merge()
    if found["poly"].is_empty() or found["diff"].is_empty():
        raise AntennaError(f"{path} has no transistor")
    found["gate"] = found["diff"] & found["poly"]
    found["diode"] = (found["diff"] + found["tap"]) - found["poly"]
    # A via3 over a MIM lands on its top plate, not on metal3.
    found["v3_capm"] = found["v3"] & found["capm"]
    found["v3_m3"] = found["v3"] - found["capm"]
    return found, layout.dbu


def check(path, rules, heights):
    """Worst ratio and its limit for each step, and every net over its limit."""
    shapes, dbu = layers(path)
    worst, violations = {}, []
    for position, (step, rule_name, height) in enumerate(STEPS):
        l2n = db.LayoutToNetlist("top", dbu)
        regions = {}
        for name, region in shapes.items():
            regions[name] = region.dup()
            l2n.register(regions[name], name)
        for first, second, needs in JOINS:
            if POSITION[needs] <= position:
                l2n.connect(regions[first])
                l2n.connect(regions[second])
                l2n.connect(regions[first], regions[second])
        l2n.extract_netlist()
        circuit = l2n.netlist().top_circuit()
        if circuit is None:
            raise AntennaError(f"{path}: no nets extracted at {step}")
        rule = rules[rule_name]
        for net in circuit.each_net():
            gate = l2n.shapes_of_net(net, regions["gate"], True).merged().area() * dbu * dbu
            if gate <= 0:
                continue
            metal = l2n.shapes_of_net(net, regions[step], True).merged()
            if metal.is_empty():
                continue
            if rule[0] == "sidewall":
                exposed = metal.perimeter() * dbu * heights[height]
            else:
                exposed = metal.area() * dbu * dbu
            diode = l2n.shapes_of_net(net, regions["diode"], True).merged().area() * dbu * dbu
            ratio = exposed / gate
            allowed = limit(rule, diode)
            if step not in worst or ratio / allowed > worst[step][0] / worst[step][1]:
                worst[step] = (ratio, allowed)
            if ratio > allowed:
                box = metal.bbox()
                violations.append((step, ratio, allowed, box.left * dbu, box.bottom * dbu))
    return worst, violations


def main(paths):
    if not paths:
        raise AntennaError("usage: antenna.py FILE.gds ...")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    rules, heights = kit_rules(os.path.join(root, TECH))
    failed = 0
    for path in paths:
        worst, violations = check(path, rules, heights)
        for step, ratio, allowed, x, y in violations:
            print(f"{path}: {step} ratio {ratio:.0f} over {allowed:.0f}, net at x {x:.2f} y {y:.2f}")
        summary = ", ".join(f"{step} {ratio:.0f}/{allowed:.0f}" for step, (ratio, allowed) in worst.items())
        print(f"{path}: {len(violations)} violations; worst ratio/limit by layer: {summary}")
        failed += len(violations)
    return failed


if __name__ == "__main__":
    try:
        sys.exit(1 if main(sys.argv[1:]) else 0)
    except AntennaError as error:
        sys.exit(f"antenna: {error}")
