"""first-gauge model: gain, input noise, NEMI and low-supply yield, fitted from block runs at one corner."""
import argparse
import csv
import dataclasses
import math
import os
import pathlib
import sys
import tomllib

import numpy as np

from fg import blocks, runs
from fg.blocks import BlockError

BOLTZMANN = 1.380649e-23
SENSITIVITY = 0.85
BAND = (19.5e3, 25.5e3)
PAD = 10e-12
ZERO_CELSIUS = 273.15


class ModelError(RuntimeError):
    pass


# equations

def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def gain(gm1, rds1, rds3, rs, frequency=0.0, pad=0.0):
    """Differential gain gm1 (rds1 // rds3 // Rs), complex.

    With the pad on one output and the common-mode loop holding the other, that output
    sees rout / 2 against the pad.
    """
    rout = parallel(rds1, rds3, rs)
    return gm1 * rout / (1 + 2j * math.pi * frequency * pad * rout / 2)


@dataclasses.dataclass
class Flicker:
    coefficient: float
    exponent: float

    def at(self, frequency):
        return self.coefficient / frequency ** self.exponent

    def band(self, low, high):
        if abs(self.exponent - 1) < 1e-9:
            return self.coefficient * math.log(high / low)
        power = 1 - self.exponent
        return self.coefficient * (high ** power - low ** power) / power


@dataclasses.dataclass
class Parameters:
    temperature: float
    gm1: float
    gm3: float
    rds1: float
    rds3: float
    rs: float
    ron: tuple
    gamma_pair: float
    gamma_load: float
    gamma_switch: float
    flicker_pair: Flicker
    flicker_load: Flicker
    rest_floor: float
    flicker_rest: Flicker
    bridge_resistance: float

    @property
    def four_kt(self):
        return 4 * BOLTZMANN * self.temperature


def noise_terms(p):
    """Input-referred terms as white density (V^2/Hz) and flicker laws, both sides summed.

    Drain current noise of a pair or load device reaches the input divided by gm1^2.
    """
    return {
        "pair": (2 * p.four_kt * p.gamma_pair / p.gm1,
                 Flicker(2 * p.flicker_pair.coefficient / p.gm1 ** 2, p.flicker_pair.exponent)),
        "loads": (2 * p.four_kt * p.gamma_load * p.gm3 / p.gm1 ** 2,
                  Flicker(2 * p.flicker_load.coefficient / p.gm1 ** 2, p.flicker_load.exponent)),
        "switches": (p.four_kt * p.gamma_switch * sum(p.ron), Flicker(0.0, 1.0)),
        "rest": (p.rest_floor, p.flicker_rest),
    }


def input_noise(p, frequency):
    """Amplifier input-referred noise density in V/rtHz."""
    return math.sqrt(sum(white + flicker.at(frequency) for white, flicker in noise_terms(p).values()))


def pelgrom(coefficient, width, length):
    """Threshold spread of one device of width x length (um) from its area coefficient (V um)."""
    return coefficient / math.sqrt(width * length)


def offset_sigma(sigma_pair, sigma_load, gm1, gm3):
    """Input-referred offset spread: each side's pair and load spread, the loads' scaled by gm3 / gm1."""
    return math.sqrt(2 * sigma_pair ** 2 + 2 * (gm3 / gm1 * sigma_load) ** 2)


def percent_error(model_value, transistors):
    return 100 * (model_value / transistors - 1)


def bridge_noise(p):
    return math.sqrt(p.four_kt * p.bridge_resistance)


def band_power(white, flickers, low, high):
    return white * (high - low) + sum(flicker.band(low, high) for flicker in flickers)


def nemi(p, low=BAND[0], high=BAND[1]):
    """Noise-equivalent field in tesla: bridge and amplifier noise over the band, at the sensor's V/T."""
    terms = noise_terms(p).values()
    white = p.four_kt * p.bridge_resistance + sum(term[0] for term in terms)
    return math.sqrt(band_power(white, [term[1] for term in terms], low, high)) / SENSITIVITY


# offset servo

def servo_corner(a0, lever, gf, gm_over_c):
    """High-pass corner of the servo loop, fc = A0 Rlever Gf (Gm/C) / (2 pi), in Hz.

    The loop gain A0 Rlever Gf Gm / (j 2 pi f C) is one at fc: the chain's gain, the
    bridge's differential resistance against the steered current, the steer's
    transconductance (a side, per volt of vi - vm) and the integrator's Gm / C.
    """
    return a0 * lever * gf * gm_over_c / (2 * math.pi)


def highpass(frequency, corner):
    """First-order high-pass factor jf / (fc + jf), complex, applied to the gain."""
    return 1j * frequency / (corner + 1j * frequency)


def servo_noise(current_density, source_resistance):
    """Differential input noise of two uncorrelated steer currents, sqrt(2) i R.

    Each side's current noise i (A/rtHz) flows into that side's source resistance R.
    """
    return math.sqrt(2) * current_density * source_resistance


def input_range(swing, a0):
    """Servo off: the bridge offset that uses up the differential output swing, swing / A0.

    With the loads' headroom as the swing this is an upper bound: the gain falls 1 dB
    before a load leaves saturation.
    """
    return swing / a0


def servo_range(tail_current, source_resistance, range_off):
    """Servo on: the offset it cancels, tail R + range_off.

    The whole tail steered to one side sources tail / 2 into it above the sinks' half
    tail and leaves the other side sunk by tail / 2: tail / 2 R a side, tail R
    differential. The amplifier itself still takes range_off on top.
    """
    return tail_current * source_resistance + range_off


# fits

def white_floor(density):
    if len(density) < 3 or not np.all(np.isfinite(density)):
        raise ModelError("too few or non-finite noise points for a floor")
    return float(np.mean(density))


def flicker_fit(frequency, density):
    """Coefficient and exponent of K / f^a by a straight line in log-log; all zero gives none."""
    if len(density) < 3 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("too few, negative or non-finite flicker points")
    if not np.any(density > 0):
        return Flicker(0.0, 1.0)
    if not np.all(density > 0):
        raise ModelError("flicker density is zero at some points only")
    slope, intercept = np.polyfit(np.log(frequency), np.log(density), 1)
    return Flicker(float(np.exp(intercept)), float(-slope))


# sweep data by element

def element(vector):
    """(path, source) of an onoise vector: source None for a device's total."""
    if vector.startswith("onoise.m."):
        parts = vector[len("onoise.m."):].split(".")
        for index, part in enumerate(parts):
            if part.startswith("msky130"):
                source = parts[index + 1] if index + 1 < len(parts) else None
                return ".".join(parts[:index]), source
        raise ModelError(f"unreadable device vector {vector}")
    if vector.startswith("onoise_") and vector != "onoise_spectrum":
        body = vector[len("onoise_") + 1:].lstrip(".")
        for source in ("1overf", "thermal"):
            if body.endswith("_" + source):
                return body[:-len(source) - 1], source
        return body, None
    return None


def belongs(path, devices):
    return any(path == device or path.startswith(device + ".") for device in devices)


def group_densities(data, groups):
    """Input-referred total and flicker density of each group, and of the rest, over the sweep."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in data:
            raise ModelError(f"sweep has no {name}")
    gain_squared = (data["onoise_spectrum"] / data["inoise_spectrum"]) ** 2
    sums = {name: [np.zeros_like(gain_squared), np.zeros_like(gain_squared)] for name in [*groups, "rest"]}
    for vector, values in data.items():
        key = element(vector)
        if key is None or key[1] not in (None, "1overf"):
            continue
        path, source = key
        name = next((group for group, devices in groups.items() if belongs(path, devices)), "rest")
        sums[name][0 if source is None else 1] += values ** 2
    for name in groups:
        if not np.any(sums[name][0] > 0):
            raise ModelError(f"no noise from group {name} in the sweep")

    total = sum(parts[0] for parts in sums.values())
    mismatch = np.max(np.abs(total / data["onoise_spectrum"] ** 2 - 1))
    if mismatch > 0.01:
        raise ModelError(f"device noise sums to {mismatch:.1%} off the total")
    return {name: (parts[0] / gain_squared, parts[1] / gain_squared) for name, parts in sums.items()}


def fit(values, data, chain, temperature):
    """Model parameters from the operating point and the noise sweep of one run."""
    def side_sum(group, instance, quantity):
        return [sum(values[f"@{blocks.mosfet(chain.path(instance, device), device)}[{quantity}]"]
                    for device in members) for members in group.values()]

    gm1 = float(np.mean(side_sum(chain.pair, chain.core, "gm")))
    gm3 = float(np.mean(side_sum(chain.loads, chain.core, "gm")))
    rds1 = 1 / float(np.mean(side_sum(chain.pair, chain.core, "gds")))
    rds3 = 1 / float(np.mean(side_sum(chain.loads, chain.core, "gds")))
    ron = tuple(1 / conductance for conductance in side_sum(chain.switches, chain.inswitch, "gds"))
    edges = [(*device.nets[:2], sum(values[f"@{part}[resistance]"] for part in
                                    blocks.resistor_parts(chain.path(chain.core, device), device)))
             for device in chain.sense]
    rs = blocks.two_terminal_resistance(edges, "outp", "outn") / 2
    if min(gm1, gm3, rds1, rds3, rs, *ron) <= 0:
        raise ModelError("a device parameter from the operating point is not positive")

    groups = {"pair": [chain.path(chain.core, device) for members in chain.pair.values() for device in members],
              "loads": [chain.path(chain.core, device) for members in chain.loads.values() for device in members],
              "switches": [chain.path(chain.inswitch, device)
                           for members in chain.switches.values() for device in members],
              "bridge": ["xbridge"]}
    densities = group_densities(data, groups)
    frequency = data["frequency"]
    four_kt = 4 * BOLTZMANN * temperature

    def floor(name):
        total, flicker = densities[name]
        return white_floor(total - flicker)

    return Parameters(
        temperature=temperature, gm1=gm1, gm3=gm3, rds1=rds1, rds3=rds3, rs=rs, ron=ron,
        gamma_pair=floor("pair") * gm1 / (2 * four_kt),
        gamma_load=floor("loads") * gm1 ** 2 / (2 * four_kt * gm3),
        gamma_switch=floor("switches") / (four_kt * sum(ron)),
        flicker_pair=per_side(flicker_fit(frequency, densities["pair"][1]), gm1),
        flicker_load=per_side(flicker_fit(frequency, densities["loads"][1]), gm1),
        rest_floor=floor("rest"),
        flicker_rest=flicker_fit(frequency, densities["rest"][1]),
        bridge_resistance=floor("bridge") / four_kt)


def per_side(law, gm1):
    """Input-referred flicker of both sides as one side's drain current noise (A^2/Hz at 1 Hz)."""
    return Flicker(law.coefficient * gm1 ** 2 / 2, law.exponent)


# low-supply yield

def normal_fit(samples):
    values = np.asarray(samples, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError("a normal fit needs at least two finite samples")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def normal_fail(mean, sigma, low=-math.inf, high=math.inf):
    """Probability of falling outside [low, high]; each tail by erfc to keep small values."""
    if sigma == 0:
        return float(not low <= mean <= high)
    scale = sigma * math.sqrt(2)
    return 0.5 * math.erfc((mean - low) / scale) + 0.5 * math.erfc((high - mean) / scale)


def read_samples(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"no mismatch samples: {error}") from None
    if not rows:
        raise ModelError(f"{path}: no samples")
    try:
        return [{"gain_db": float(row["gain_db"]), "vcm_error_mv": float(row["vcm_error_mv"])} for row in rows]
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{path}: a sample lacks gain_db or vcm_error_mv, or is not a number") from None


def low_supply_yield(samples, gain_min, vcm_max):
    """Samples passing both limits, and the failing fraction of a normal fit of each figure."""
    passing = sum(sample["gain_db"] >= gain_min and abs(sample["vcm_error_mv"]) <= vcm_max
                  for sample in samples)
    fits = {name: normal_fit([sample[name] for sample in samples]) for name in ("gain_db", "vcm_error_mv")}
    gain_fail = normal_fail(*fits["gain_db"], low=gain_min)
    vcm_fail = normal_fail(*fits["vcm_error_mv"], low=-vcm_max, high=vcm_max)
    # The two figures are taken as independent.
    return passing, gain_fail + vcm_fail - gain_fail * vcm_fail, fits


# runs

def model_run(header, netlists, folder, temperature):
    netlist_text = "\n".join(pathlib.Path(path).read_text() for path in netlists)
    chain = blocks.find_chain(netlist_text, blocks.TOP.read_text())
    values, data = blocks.run(chain, header, netlists, folder)
    p = fit(values, data, chain, temperature)
    transistors = values["reference_inoise"]
    transistor_gain = values["reference_onoise"] / transistors
    if not transistors > 0:
        raise ModelError("the transistors' input noise is not positive")
    return p, transistors, transistor_gain, chain, values


def offset(p, chain, values, header, folder):
    """3-sigma input offset from Pelgrom coefficients fitted on copies of the pair and load units."""
    units, widths, lengths = [], {}, {}
    for label, group in (("pair", chain.pair), ("load", chain.loads)):
        devices = [device for members in group.values() for device in members]
        if len({device.size("l") for device in devices}) != 1:
            raise ModelError(f"{label} devices differ in length")
        current = sum(abs(values[f"@{blocks.mosfet(chain.path(chain.core, device), device)}[id]"])
                      for device in devices)
        width = sum(device.size("w") for device in devices)
        unit = devices[0]
        units.append((label, unit, current / width * unit.size("w")))
        widths[label] = width / len(group)
        lengths[label] = unit.size("l")
    voltages = blocks.mismatch_run(header, units, folder)
    coefficients = {label: float(np.std(voltages[label], ddof=1)) * math.sqrt(unit.size("w") * unit.size("l"))
                    for label, unit, _ in units}
    sigma = offset_sigma(pelgrom(coefficients["pair"], widths["pair"], lengths["pair"]),
                         pelgrom(coefficients["load"], widths["load"], lengths["load"]), p.gm1, p.gm3)
    return coefficients, 3 * sigma


# servo runs

SERVO_HZ = 5e3  # Gm / C and Gf: well above the loop's corner, well below the chain's poles
SERVO_GATES = ("vi", "vm")  # the integrator's output and its mid reference, the steer pair's gates
STEER_PROBES = {"inp": "steer_p", "inn": "steer_n"}
STEP_START = ["reset", "optran 0 1 0 1u 1m 20u", "op"]


@dataclasses.dataclass
class Servo:
    """Servo parameters at one corner and zero bridge offset; A0 and the swing with the servo off."""
    a0: float
    gm_over_c: float
    gf: float
    tail: float
    steer_noise: float
    side_noise: float
    swing: float


def steer_tail(devices):
    """The steer's tail: the pfet fingers whose drains feed, through one resistor each, the pair
    gated by vi and vm (a drawn cell has each as many fingers)."""
    pair = [device for device in devices
            if device.kind.startswith("pfet") and len(device.nets) == 4 and device.nets[1] in SERVO_GATES]
    if sorted({device.nets[1] for device in pair}) != sorted(SERVO_GATES):
        raise ModelError("fg_servo: no steer pair gated by vi and vm")
    sources = {device.nets[2] for device in pair} | {device.nets[0] for device in pair}
    tails = set()
    for device in devices:
        if device.kind.startswith("res") and len(set(device.nets[:2]) & sources) == 1:
            tails |= set(device.nets[:2]) - sources
    found = [device for device in devices
             if device.kind.startswith("pfet") and len(device.nets) == 4 and tails & {device.nets[0], device.nets[2]}
             and device.nets[1] not in SERVO_GATES]
    if len(tails) != 1 or not found:
        raise ModelError("fg_servo: no single tail net above the steer pair's resistors")
    return found


def probed_top(top_text, ports, top="first_gauge"):
    """The top netlist with a 0 V source in each of the servo's steer outputs and a 1 V/A probe of it.

    v(steer_p) inside the top is the current the servo sources into inp, v(steer_n) into inn.
    """
    lines, inside, probed = [], False, 0
    for line in blocks.logical_lines(top_text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == top
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) > len(ports) + 1 and \
                words[len(ports) + 1].lower() == "fg_servo":
            extra = []
            for port, probe in STEER_PROBES.items():
                if port not in ports:
                    raise ModelError(f"fg_servo has no port {port}")
                net = words[ports.index(port) + 1]
                words[ports.index(port) + 1] = f"{net}_{probe}"
                extra += [f"v{probe} {net}_{probe} {net} 0", f"h{probe} {probe} 0 v{probe} 1"]
            lines += [" ".join(words), *extra]
            probed += 1
            continue
        lines.append(line)
    if probed != 1:
        raise ModelError(f"the top instantiates fg_servo {probed} times, not once")
    return "\n".join(lines) + "\n"


def servo_deck(header, netlists, top, instance, queries, tail_queries):
    """Servo off: the operating point and A0; servo on: Gm / C, Gf, the tail and each side's steer noise."""
    vi, vm = (f"v(xfg.{instance}.{node})" for node in SERVO_GATES)
    steer_p, steer_n = (f"v(xfg.{probe})" for probe in STEER_PROBES.values())
    lines = ["model servo runs: the chain with the servo off and on, its steer outputs probed",
             *blocks.chain_includes(header, netlists, top), *blocks.CHAIN_INSTANCE,
             # KLU breaks .noise, so this deck keeps the sparse solver. Each ac and noise pair
             # starts from a reset and a stepped operating point: the servo's integrator sits
             # on nA, where a plain Newton start can land on a wrong state.
             ".options sparse", ".control", "set num_threads=1",
             "alterparam bridge_noisy=0", "alterparam bridge_offset=0", "alterparam servo_on=0", *STEP_START,
             *[f"print {query}" for query in queries],
             f"ac lin 1 {blocks.SIGNAL_HZ:g} {blocks.SIGNAL_HZ:g}",
             "let servo_a0 = mag(v(outp) - v(outn))", 'echo "servo_a0 = $&servo_a0"',
             "alterparam servo_on=1", *STEP_START, *[f"print {query}" for query in tail_queries],
             f"ac lin 1 {SERVO_HZ:g} {SERVO_HZ:g}",
             "let servo_vout = mag(v(outp) - v(outn))", f"let servo_vc = mag({vi} - {vm})",
             f"let servo_steer = mag({steer_p} - {steer_n}) / 2",
             *[f'echo "{name} = $&{name}"' for name in ("servo_vout", "servo_vc", "servo_steer")]]
    # noise outputs: each side's steer current and their difference (1 V/A)
    outputs = {"p": (steer_p, steer_p), "n": (steer_n, steer_n),
               "d": (f"{steer_p[:-1]},{steer_n[2:]}", f"{steer_p} - {steer_n}")}
    for side, (output, expression) in outputs.items():
        lines += [*STEP_START, f"ac lin 1 {blocks.SIGNAL_HZ:g} {blocks.SIGNAL_HZ:g}",
                  f"let servo_gain_{side} = mag({expression})",
                  f'echo "servo_gain_{side} = $&servo_gain_{side}"',
                  f"noise {output} vemf lin 1 {blocks.SIGNAL_HZ:g} {blocks.SIGNAL_HZ:g} 1",
                  f"let servo_noise_{side} = onoise_spectrum",
                  f"let servo_noise_gain_{side} = onoise_spectrum / inoise_spectrum",
                  f'echo "servo_noise_{side} = $&servo_noise_{side}"',
                  f'echo "servo_noise_gain_{side} = $&servo_noise_gain_{side}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


SERVO_NAMES = ("servo_a0", "servo_vout", "servo_vc", "servo_steer",
               *[f"servo_{name}_{side}" for name in ("gain", "noise", "noise_gain") for side in "pnd"])


def servo_values(log, names=SERVO_NAMES):
    """Each `servo_name = number` echoed; a missing, garbled or non-finite one raises."""
    try:
        found = blocks.printed_values(log, list(names))
    except BlockError as error:
        raise ModelError(f"servo run: {error}") from None
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"servo run printed non-finite {', '.join(bad)}")
    return found


def load_swing(values, chain):
    """Differential output swing, 2 min(vds - vdsat) over the load devices.

    One output falls by its load's vds - vdsat before that load leaves saturation, while
    the other rises by as much.
    The extraction may name either channel end the drain, so vds counts by its magnitude.
    """
    elements = [blocks.mosfet(chain.path(chain.core, device), device)
                for members in chain.loads.values() for device in members]
    margins = [abs(values[f"@{element}[vds]"]) - abs(values[f"@{element}[vdsat]"]) for element in elements]
    return 2 * min(margins)


def servo_fit(values, echoed, chain, tail_queries):
    """Servo parameters from the servo run's printed values.

    Gm / C = 2 pi f0 |vi - vm| / |outp - outn| and Gf = |i(inp) - i(inn)| / 2 / |vi - vm| at f0.
    The steer noise is the density a side of two uncorrelated currents with the measured
    difference, i(inp - inn) / sqrt(2): noise common to both sides (the tail's, the sinks'
    shared bias) never reaches the differential input. side_noise is the rms of each side's
    whole density. Each noise run's own gain must meet its ac gain within 1 %.
    """
    for side in "pnd":
        error = abs(echoed[f"servo_noise_gain_{side}"] / echoed[f"servo_gain_{side}"] - 1)
        if not error < 0.01:
            raise ModelError(f"steer noise run {side}: its gain is {error:.2%} off the ac gain")
    servo = Servo(a0=echoed["servo_a0"],
                  gm_over_c=2 * math.pi * SERVO_HZ * echoed["servo_vc"] / echoed["servo_vout"],
                  gf=echoed["servo_steer"] / echoed["servo_vc"],
                  tail=sum(abs(values[query]) for query in tail_queries),
                  steer_noise=echoed["servo_noise_d"] / math.sqrt(2),
                  side_noise=math.sqrt((echoed["servo_noise_p"] ** 2 + echoed["servo_noise_n"] ** 2) / 2),
                  swing=load_swing(values, chain))
    for name, value in dataclasses.asdict(servo).items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"servo {name} is {value}, not a positive number")
    return servo


def servo_model(header, netlists, folder):
    """One ngspice run of the chain at the header's corner: the servo's parameters, each measured."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = "\n".join(pathlib.Path(path).read_text() for path in netlists)
    top_text = blocks.TOP.read_text()
    chain = blocks.find_chain(netlist_text, top_text)
    cells = blocks.subcircuits(netlist_text)
    instance = blocks.instance_names(top_text).get("fg_servo")
    if "fg_servo" not in cells or not instance:
        raise ModelError("no fg_servo in the netlists or in the top")
    ports, devices = cells["fg_servo"]
    tail_queries = [f"@{blocks.mosfet(chain.path(instance, tail), tail)}[id]" for tail in steer_tail(devices)]
    queries = blocks.operating_queries(chain)
    top = folder / "top_probed.spice"
    top.write_text(probed_top(top_text, ports))
    (folder / "servo.sp").write_text(servo_deck(header, netlists, top, instance, queries, tail_queries))
    try:
        log = blocks.ngspice("servo.sp", folder)
        values = blocks.printed_values(log, [*queries, *tail_queries])
    except BlockError as error:
        raise ModelError(f"servo run: {error}") from None
    bad = [query for query, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"servo run: non-finite {bad[0]}")
    return servo_fit(values, servo_values(log), chain, tail_queries)


def servo_transistors(folder, corner="tt"):
    """The transistors' figures from the benches, with the leaves extracted: corner, noise share, input ranges."""
    folder = pathlib.Path(folder)
    try:
        decks = {name: f"benches/{name}.sp" for name in ("servo_range", "servo_noise", "input_range")}
        corners = runs.simulate(decks["servo_range"], ["servo_corner_hz"], corner=corner, every=True,
                                swaps=runs.extracted_swaps(decks["servo_range"]), folder=folder / "servo_range")
        share = runs.simulate(decks["servo_noise"], ["servo_share_nv"], corner=corner,
                              swaps=runs.extracted_swaps(decks["servo_noise"]), folder=folder / "servo_noise")
        ranges = runs.simulate(decks["input_range"], ["range_off_mv", "range_on_mv"], corner=corner,
                               swaps=runs.extracted_swaps(decks["input_range"]), folder=folder / "input_range")
    except runs.RunError as error:
        raise ModelError(str(error)) from None
    # servo_range prints the zero-offset corner first
    return {"corner": corners["servo_corner_hz"][0], "share": share["servo_share_nv"] * 1e-9,
            "range_off": ranges["range_off_mv"] * 1e-3, "range_on": ranges["range_on_mv"] * 1e-3}


def describe_servo(servo, lever, transistors):
    """The servo's model figures beside the transistors'; lever is the bridge's differential resistance."""
    corner = servo_corner(servo.a0, lever, servo.gf, servo.gm_over_c)
    # swing / A0 is an upper bound: the gain falls 1 dB before a load leaves saturation.
    range_off = input_range(servo.swing, servo.a0)
    range_on = servo_range(servo.tail, lever / 2, range_off)
    drop = abs(highpass(blocks.SIGNAL_HZ, corner)) - 1
    return "\n".join([
        f"  A0 {servo.a0:.2f}, Gm/C {servo.gm_over_c:.4g} /s at {SERVO_HZ / 1e3:g} kHz, "
        f"Gf {servo.gf * 1e6:.2f} uA/V a side, tail {servo.tail * 1e6:.2f} uA, "
        f"steer noise {servo.steer_noise * 1e12:.3f} pA/rtHz a side differential "
        f"({servo.side_noise * 1e12:.2f} pA/rtHz a side in all), load swing {servo.swing * 1e3:.0f} mV, "
        f"lever {lever:.0f} Ohm",
        f"  high-pass corner: model {corner:.1f} Hz, transistors {transistors['corner']:.1f} Hz; "
        f"model gain at 22.5 kHz {100 * drop:+.4f} %",
        f"  servo noise share at 22.5 kHz: model {servo_noise(servo.steer_noise, lever / 2) * 1e9:.3f} nV/rtHz, "
        f"transistors {transistors['share'] * 1e9:.3f} nV/rtHz",
        f"  input range: servo off model {range_off * 1e3:.2f} mV (swing / A0, an upper bound), "
        f"transistors {transistors['range_off'] * 1e3:.2f} mV; servo on model {range_on * 1e3:.1f} mV, "
        f"transistors {transistors['range_on'] * 1e3:.1f} mV"])


def describe(p, transistors, transistor_gain):
    terms = noise_terms(p)
    lines = [f"  gm1 {p.gm1 * 1e3:.3f} mS, gm3 {p.gm3 * 1e3:.3f} mS, rds1 {p.rds1 / 1e3:.1f} kOhm, "
             f"rds3 {p.rds3 / 1e3:.1f} kOhm, Rs {p.rs / 1e3:.1f} kOhm, "
             f"Ron {p.ron[0]:.1f} and {p.ron[1]:.1f} Ohm",
             f"  gamma: pair {p.gamma_pair:.3f}, loads {p.gamma_load:.3f}, switches {p.gamma_switch:.3f}; "
             f"flicker exponent: pair {p.flicker_pair.exponent:.3f}, loads {p.flicker_load.exponent:.3f}",
             f"  gain at 22.5 kHz: model {20 * math.log10(abs(gain(p.gm1, p.rds1, p.rds3, p.rs))):.2f} dB, "
             f"transistors {20 * math.log10(transistor_gain):.2f} dB",
             "  input noise at 22.5 kHz, nV/rtHz: "
             + ", ".join(f"{name} {math.sqrt(white + flicker.at(blocks.SIGNAL_HZ)) * 1e9:.2f}"
                         for name, (white, flicker) in terms.items())
             + f"; model {input_noise(p, blocks.SIGNAL_HZ) * 1e9:.3f}, transistors {transistors * 1e9:.3f}",
             f"  bridge {bridge_noise(p) * 1e9:.2f} nV/rtHz ({p.bridge_resistance:.0f} Ohm)"]
    return "\n".join(lines)


def bench():
    """The sign-off command bench: one corner, from the SIGNOFF_ environment."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = float(os.environ["SIGNOFF_TEMP"]) + ZERO_CELSIUS
    except (KeyError, ValueError) as error:
        raise ModelError(f"sign-off environment incomplete: {error}") from None
    p, transistors, transistor_gain, _, _ = model_run(header, [netlist], folder, temperature)
    print(describe(p, transistors, transistor_gain), file=sys.stderr)
    print(f"noise_error_pct = {percent_error(input_noise(p, blocks.SIGNAL_HZ), transistors):.4f}")
    if corner == "tt":
        print(f"nemi_ut = {nemi(p) * 1e6:.4f}")


def report(samples_path, folder):
    """make model: NEMI at tt with every leaf extracted, and the yield of the mismatch run's samples."""
    sys.path.insert(0, str(blocks.ROOT / "tools"))
    import sim

    entry = sim.corner("tt")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(sim.header(entry, entry["vdd"], entry["temp"], 0))
    netlists = [blocks.ROOT / "build" / "extracted" / f"{cell}.spice" for cell in runs.DRAWN]
    p, transistors, transistor_gain, chain, values = model_run(header, netlists, folder,
                                                               entry["temp"] + ZERO_CELSIUS)
    mismatch_header = folder / "mismatch_header.spice"
    mismatch_header.write_text(sim.header(entry, entry["vdd"], entry["temp"], 1))
    coefficients, offset_3sigma = offset(p, chain, values, mismatch_header, folder)

    print("model at tt, every leaf extracted")
    print(describe(p, transistors, transistor_gain))
    error = percent_error(input_noise(p, blocks.SIGNAL_HZ), transistors)
    print(f"  noise error against the transistors {error:+.3f} %")
    drop = abs(gain(p.gm1, p.rds1, p.rds3, p.rs, blocks.SIGNAL_HZ, PAD)) / abs(gain(p.gm1, p.rds1, p.rds3, p.rs)) - 1
    print(f"  pad pole on the test path at 22.5 kHz {100 * drop:+.3f} % of gain")
    print(f"  Pelgrom coefficient from {blocks.MISMATCH_COPIES} copies of each unit (seed 1): "
          f"pair {coefficients['pair'] * 1e3:.2f} mV um, loads {coefficients['load'] * 1e3:.2f} mV um; "
          f"input offset 3 sigma {offset_3sigma * 1e3:.3f} mV")
    print(f"NEMI over {BAND[0] / 1e3:g} to {BAND[1] / 1e3:g} kHz at {SENSITIVITY} Vrms/T: {nemi(p) * 1e6:.3f} uT")

    servo = servo_model(header, netlists, folder / "servo")
    servo_figures = servo_transistors(folder, "tt")
    print("offset servo at tt, zero bridge offset: model beside the transistors "
          "(benches servo_range, servo_noise and input_range, every leaf extracted)")
    print(describe_servo(servo, p.bridge_resistance, servo_figures))

    limits = {row["name"]: row for row in tomllib.loads(sim.LIMITS.read_text())["spec"]}
    gain_min = limits["lowsupply_gain"]["min"]
    vcm_max = limits["lowsupply_cm"]["max"]
    samples = read_samples(samples_path)
    passing, failing, fits = low_supply_yield(samples, gain_min, vcm_max)
    (gain_mean, gain_sigma), (vcm_mean, vcm_sigma) = fits["gain_db"], fits["vcm_error_mv"]
    print(f"low-supply yield at ss_cold, 1.62 V (gain >= {gain_min} dB, |vcm error| <= {vcm_max} mV), "
          f"samples of make mc VDD=1.62 with the core from its schematic: "
          f"{passing} of {len(samples)} samples pass")
    print(f"  normal fit of the {len(samples)} samples: gain {gain_mean:.3f} dB, sigma {gain_sigma:.3f} dB "
          f"({(gain_mean - gain_min) / gain_sigma:.1f} sigma above the limit); vcm error {vcm_mean:.2f} mV, "
          f"sigma {vcm_sigma:.2f} mV ({(vcm_max - abs(vcm_mean)) / vcm_sigma:.1f} sigma inside the limit)")
    print(f"  estimated failing fraction {failing:.2e}, yield {100 * (1 - failing):.4f} %")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", help="mismatch samples (CSV of tools/mc.py) for make model")
    parser.add_argument("--dir", default=str(blocks.ROOT / "build" / "model"), help="run folder for make model")
    args = parser.parse_args()
    try:
        if args.samples:
            report(args.samples, args.dir)
        else:
            bench()
    except (BlockError, ModelError, OSError) as error:
        sys.exit(f"model: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
