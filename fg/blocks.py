"""Block runs of the model: the chain's devices by model and terminal nets, and one ngspice run of them."""
import dataclasses
import math
import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist" / "first_gauge.spice"
SWEEP = (100, 200e3)
POINTS_PER_DECADE = 10
SIGNAL_HZ = 22.5e3
# The kit's models want ngspice's hsa mode, as in every other bench of the project.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
MISMATCH_COPIES = 100


class BlockError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    params: tuple = ()

    @property
    def kind(self):
        return self.model.removeprefix("sky130_fd_pr__")

    def size(self, name):
        """A geometry parameter in um (w is the total width of every finger)."""
        values = dict(self.params)
        try:
            return float(values[name])
        except (KeyError, ValueError):
            raise BlockError(f"{self.name}: no number for {name}") from None


# netlists

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlockError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist: its ports and its subcircuit instances (X lines)."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise BlockError(f"{current}: unreadable instance: {line}")
            params = tuple(tuple(word.lower().split("=", 1)) for word in words[1:] if "=" in word)
            cells[current][1].append(Device(words[0].lower(), tuple(word.lower() for word in plain[:-1]),
                                            plain[-1].lower(), params))
    return cells


def instance_names(text, top="first_gauge"):
    """The instance name of each cell in the top subcircuit."""
    cells = subcircuits(text)
    if top not in cells:
        raise BlockError(f"no subcircuit {top} in the top netlist")
    return {device.model: device.name for device in cells[top][1]}


def pair(devices):
    """Input devices by gate net: pfet_01v8_lvt with the gate on inp or inn and a channel end on an output."""
    sides = {"inp": [], "inn": []}
    for device in devices:
        if device.kind != "pfet_01v8_lvt" or len(device.nets) != 4:
            continue
        drain, gate, source, _ = device.nets
        if gate in sides and {drain, source} & {"outp", "outn"}:
            sides[gate].append(device)
    return sides


def loads(devices):
    """Load devices by output: nfet_01v8 from outp or outn to vss, on the gate net that carries the
    most width. The power-down clamps join the same nets, on a gate of their own."""
    candidates = []
    for device in devices:
        if device.kind != "nfet_01v8" or len(device.nets) != 4:
            continue
        drain, gate, source, _ = device.nets
        for output in ("outp", "outn"):
            if {drain, source} == {output, "vss"} and gate not in ("outp", "outn", "vss"):
                candidates.append((output, gate, device))
    sides = {"outp": [], "outn": []}
    if not candidates:
        return sides
    widths = {}
    for _, gate, device in candidates:
        widths[gate] = widths.get(gate, 0.0) + device.size("w")
    widest = max(widths, key=widths.get)
    for output, gate, device in candidates:
        if gate == widest:
            sides[output].append(device)
    return sides


def switches(devices):
    """Bridge switches: nfet_01v8 from bridge_p to inp and from bridge_n to inn."""
    sides = {"inp": [], "inn": []}
    for device in devices:
        if device.kind != "nfet_01v8" or len(device.nets) != 4:
            continue
        drain, _, source, _ = device.nets
        for bridge, input_net in (("bridge_p", "inp"), ("bridge_n", "inn")):
            if {drain, source} == {bridge, input_net}:
                sides[input_net].append(device)
    return sides


def sense_resistors(devices):
    """The res_high_po segments of the network that joins outp to outn."""
    segments = [device for device in devices if device.kind.startswith("res_high_po")]
    reach, frontier = {"outp"}, ["outp"]
    while frontier:
        net = frontier.pop()
        for device in segments:
            if net in device.nets[:2]:
                for other in device.nets[:2]:
                    if other not in reach:
                        reach.add(other)
                        frontier.append(other)
    return [device for device in segments if device.nets[0] in reach]


def require(groups, block):
    for name, sides in groups.items():
        for side, members in sides.items():
            if not members:
                raise BlockError(f"{block}: no {name} device on {side}")


def two_terminal_resistance(edges, first, second):
    """Resistance between two nets of a resistor network (edges: net, net, ohms), other nets open."""
    nets = sorted({net for edge in edges for net in edge[:2]})
    if first not in nets or second not in nets:
        raise BlockError(f"no resistor path from {first} to {second}")
    index = {net: number for number, net in enumerate(nets)}
    laplacian = np.zeros((len(nets), len(nets)))
    for one, two, ohms in edges:
        if not ohms > 0:
            raise BlockError(f"resistor {one} to {two} of {ohms} Ohm")
        conductance = 1 / ohms
        a, b = index[one], index[two]
        laplacian[a, a] += conductance
        laplacian[b, b] += conductance
        laplacian[a, b] -= conductance
        laplacian[b, a] -= conductance

    # ground the second net and drive 1 A into the first
    keep = [number for number in range(len(nets)) if number != index[second]]
    current = np.zeros(len(keep))
    current[keep.index(index[first])] = 1
    try:
        voltages = np.linalg.solve(laplacian[np.ix_(keep, keep)], current)
    except np.linalg.LinAlgError:
        raise BlockError(f"no resistor path from {first} to {second}") from None
    return voltages[keep.index(index[first])]


# the chain as the deck builds it

@dataclasses.dataclass
class Chain:
    pair: dict
    loads: dict
    switches: dict
    sense: list
    core: str
    inswitch: str

    def path(self, instance, device):
        return f"xfg.{instance}.{device.name}"


def find_chain(netlist_text, top_text):
    cells = subcircuits(netlist_text)
    for cell in ("fg_core", "fg_inswitch"):
        if cell not in cells:
            raise BlockError(f"the netlist has no subcircuit {cell}")
    names = instance_names(top_text)
    core_devices = cells["fg_core"][1]
    switch_devices = cells["fg_inswitch"][1]
    chain = Chain(pair(core_devices), loads(core_devices), switches(switch_devices),
                  sense_resistors(core_devices), names.get("fg_core"), names.get("fg_inswitch"))
    require({"pair": chain.pair, "load": chain.loads}, "fg_core")
    require({"bridge switch": chain.switches}, "fg_inswitch")
    if not chain.sense:
        raise BlockError("fg_core: no sense resistors from outp")
    if not chain.core or not chain.inswitch:
        raise BlockError("the top does not instantiate fg_core and fg_inswitch")
    return chain


def mosfet(path, device):
    return f"m.{path}.m{device.model}"


def resistor_parts(path, device):
    # The kit's fixed-width poly resistors wrap the scalable one in x0.
    inner = f"{path}.x0" if re.search(r"_\dp\d+$", device.model) else path
    return [f"r.{inner}.rhead", f"r.{inner}.rbody"]


def operating_queries(chain):
    # The loads' vds and vdsat give the output swing of the servo-off input range.
    queries = []
    for group, instance, quantities in ((chain.pair, chain.core, ("gm", "gds", "id")),
                                        (chain.loads, chain.core, ("gm", "gds", "id", "vds", "vdsat")),
                                        (chain.switches, chain.inswitch, ("gm", "gds"))):
        for members in group.values():
            for device in members:
                element = mosfet(chain.path(instance, device), device)
                queries += [f"@{element}[{quantity}]" for quantity in quantities]
    for device in chain.sense:
        queries += [f"@{part}[resistance]" for part in resistor_parts(chain.path(chain.core, device), device)]
    return queries


# the chain as the benches instantiate it
CHAIN_INSTANCE = ["xfg vdda vddd 0 bridge_p bridge_n outp outn iref test_in test_out",
                  "+ sel_bridge sel_short sel_drive sel_outp sel_outn en servo_en first_gauge"]


def chain_includes(header, netlists, top=TOP):
    """The .include lines of a deck of the chain: header, cells, top and the bench fixture."""
    paths = [header, *netlists, top, ROOT / "benches" / "bridge.spice", ROOT / "benches" / "fixture.spice",
             ROOT / "benches" / "static_mode.spice"]
    return [f".include {pathlib.Path(path).resolve()}" for path in paths]


def deck(chain, header, netlists, queries):
    lines = ["model block runs: operating point and noise of the chain",
             *chain_includes(header, netlists), *CHAIN_INSTANCE,
             # KLU breaks .noise, so this deck keeps the sparse solver.
             ".options sparse", ".control", "set num_threads=1", "set filetype=ascii", "op"]
    lines += [f"print {query}" for query in queries]
    # Each noise run starts from a reset and a stepped operating point after an ac run of the
    # same points, and the deck prints how far the noise's own gain is from the ac gain: with
    # fg_servo in the netlist ngspice has solved .noise in a stale pivot order (a gain of
    # 0.004 for 92). noise_gain_agrees() refuses the run when either is over 1 %.
    sweep = f"dec {POINTS_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g}"
    spot = f"lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}"
    lines += ["reset", "optran 0 1 0 1u 1m 20u", "op", f"ac {sweep}",
              "let sweep_gain_ac = mag(v(outp) - v(outn))", "set ac_plot = $curplot",
              f"noise v(outp,outn) vemf {sweep} 1",
              # with a summary the noise run leaves its integrated plot current, after its spectra
              "setplot previous",
              "let sweep_gain_error = vecmax(abs(onoise_spectrum/inoise_spectrum/{$ac_plot}.sweep_gain_ac - 1))",
              'echo "reference_sweep_gain_error = $&sweep_gain_error"',
              "write sweep.raw",
              "alterparam bridge_noisy=0", "reset", "optran 0 1 0 1u 1m 20u", "op", f"ac {spot}",
              "let spot_gain_ac = mag(v(outp) - v(outn))", "set ac_plot = $curplot",
              f"noise v(outp,outn) vemf {spot}",
              "let spot_gain_error = abs(onoise_spectrum/inoise_spectrum/{$ac_plot}.spot_gain_ac - 1)",
              'echo "reference_spot_gain_error = $&spot_gain_error"',
              'echo "reference_inoise = $&inoise_spectrum"',
              'echo "reference_onoise = $&onoise_spectrum"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(deck_name, folder):
    """Run a deck in its folder and return its log; an exit code, error line or aborted analysis raises."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    log_path = folder / pathlib.Path(deck_name).with_suffix(".log")
    log_path.write_text(log)
    if result.returncode:
        raise BlockError(f"ngspice exited with {result.returncode}; see {log_path}")
    for line in log.splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line:
            raise BlockError(f"ngspice: {line.strip()}; see {log_path}")
    return log


def mismatch_deck(header, units, copies=MISMATCH_COPIES):
    """Copies of each unit device, diode-connected at its own drain current (units: label, device, amps)."""
    lines = ["model mismatch runs: diode-connected copies of the pair and load units",
             f".include {pathlib.Path(header).resolve()}", "vsupply vdda 0 {vdd}"]
    nodes = []
    for label, device, current in units:
        sizes = " ".join(f"{name}={value}" for name, value in device.params)
        for index in range(copies):
            node = f"{label}{index}"
            nodes.append(node)
            if device.kind.startswith("pfet"):
                lines += [f"x{node} {node} {node} vdda vdda {device.model} {sizes}", f"i{node} {node} 0 {current:.6e}"]
            else:
                lines += [f"x{node} {node} {node} 0 0 {device.model} {sizes}", f"i{node} vdda {node} {current:.6e}"]
    lines += [".control", "set num_threads=1", "op", *[f"print v({node})" for node in nodes], ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def mismatch_run(header, units, folder, copies=MISMATCH_COPIES):
    """Gate voltage of every copy, by unit label."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, nodes = mismatch_deck(header, units, copies)
    (folder / "mismatch.sp").write_text(text)
    log = ngspice("mismatch.sp", folder)
    found = {}
    for line in log.splitlines():
        match = re.match(r"^v\((\w+)\) = (\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"garbled value: {line.strip()}") from None
    missing = [node for node in nodes if node not in found]
    if missing:
        raise BlockError(f"mismatch run: {len(missing)} of {len(nodes)} voltages not printed")
    return {label: np.array([found[f"{label}{index}"] for index in range(copies)]) for label, _, _ in units}


# ngspice output

PRINTED = re.compile(r"^(@\S+) = (\S+)$")
ECHOED = re.compile(r"^((?:reference|servo)_\w+) = (\S+)$")


def printed_values(text, queries):
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip()) or ECHOED.match(line.strip())
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BlockError(f"garbled value: {line.strip()}") from None
    missing = [query for query in queries if query.lower() not in found]
    if missing:
        raise BlockError(f"{len(missing)} of {len(queries)} values not printed, first {missing[0]}")
    return {query: found[query.lower()] for query in queries}


def read_raw(path):
    """Vectors of an ASCII rawfile (real values only)."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BlockError(f"no rawfile: {error}") from None
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise BlockError(f"{path}: no Values section")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BlockError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise BlockError(f"{path}: complex data")
    names = [line.split()[1] for line in head.split("\nVariables:\n", 1)[-1].splitlines() if line.strip()]
    if len(names) != count:
        raise BlockError(f"{path}: {len(names)} variables listed, {count} announced")
    words = body.split()
    if len(words) != points * (count + 1):
        raise BlockError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise BlockError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BlockError(f"{path}: points out of order")
    return {name: table[:, number + 1] for number, name in enumerate(names)}


def run(chain, header, netlists, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    queries = operating_queries(chain)
    (folder / "model.sp").write_text(deck(chain, header, netlists, queries))
    (folder / "sweep.raw").unlink(missing_ok=True)
    log = ngspice("model.sp", folder)
    values = printed_values(log, queries + ["reference_sweep_gain_error", "reference_spot_gain_error",
                                            "reference_inoise", "reference_onoise"])
    noise_gain_agrees(values)
    return values, read_raw(folder / "sweep.raw")


def noise_gain_agrees(values, tolerance=0.01):
    """Refuse noise runs whose own gain (onoise / inoise) is off the ac gain by more than tolerance."""
    for name in ("reference_sweep_gain_error", "reference_spot_gain_error"):
        error = values[name]
        if not math.isfinite(error) or error > tolerance:
            raise BlockError(f"{name} is {error:g}: the noise analysis solved a different circuit "
                             f"than the ac run")
