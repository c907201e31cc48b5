"""The datasheet's table of figures, built from the sign-off runs' values.csv and report.json."""
import csv
import fnmatch
import json
import math
import pathlib
import re
import tomllib

import numpy as np

from fg import measure, runs
from fg.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Netlist behind each row, by configuration and bench. A bench not named takes the
# configuration's "*" entry. cmloop builds the core from fg_amp, fg_cmfb and fg_bias, which
# signoff leaves as schematics even where fg_core itself is extracted.
NETLISTS = {
    "preamp": {"*": "every leaf extracted",
               "chain": "every leaf extracted, controller RTL",
               "testpath": "every leaf extracted, controller RTL",
               "cmloop": "core from schematic subcells with extracted wire loads, other leaves extracted",
               "model": "model", "logic": "RTL", "flow": "routed controller"},
    "preamp_core": {"*": "extracted core alone"},
}
EXTRACTED_CELLS = {"preamp": runs.DRAWN, "preamp_core": ("fg_core",)}


class DatasheetError(ValueError):
    pass


# inputs

def read_limits(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no limits file {path}")
    rows = tomllib.loads(path.read_text()).get("spec", [])
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return rows


def read_values(path):
    """Rows of values.csv as name -> [(where, value, unit)], in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}: run `make signoff` first (signoff run on both configurations)")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, expected 5")
        name, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: garbled figure {text!r} for {name}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: figure {text} for {name} is not finite")
        values.setdefault(name, []).append((where, value, unit))
    return values


def read_pending(path):
    path = pathlib.Path(path)
    if not path.is_file():
        return []
    entries = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries.append((key, reason.strip()))
    return entries


def pending_reason(pending, config, row):
    """Reason of the pending entry that covers a row, as NAME:spec:ROW (with *) or as the bare row name."""
    for key, reason in pending:
        if key == row or fnmatch.fnmatchcase(f"{config}:spec:{row}", key) \
                or fnmatch.fnmatchcase(f"{config}:spec", key):
            return reason
    return None


STRETCH_NOTE = re.compile(r"^stretch row (\w+), ([^:]+):")


def read_report(path):
    """Each row's verdict in report.json: met, missed or not measured."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}: run `make signoff` first")
    try:
        spec = json.loads(path.read_text())["checks"]["spec"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{path}: no spec check") from None

    verdicts = {}
    for item in spec.get("items", []):
        verdicts[item["name"]] = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if not match:
            continue
        words = match.group(2)
        if words.startswith("met"):
            verdicts[match.group(1)] = "met"
        elif words.startswith("not measured"):
            verdicts[match.group(1)] = "not measured"
        elif words.startswith(("missed", "not met", "unmet")):
            verdicts[match.group(1)] = "missed"
        else:
            raise DatasheetError(f"{path}: unread stretch note: {note}")
    return verdicts


# figures

def margin(spec, value):
    """Distance of a value inside its nearest bound, negative outside."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise DatasheetError(f"row {spec['name']} has no min or max")
    return min(sides)


def worst(spec, entries):
    """The (where, value) of least margin; the first one wins a tie."""
    if not entries:
        raise DatasheetError(f"row {spec['name']}: no figures")
    pick = min(entries, key=lambda entry: margin(spec, entry[1]))
    return pick[0], pick[1]


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    else:
        text = f"at most {spec['max']:g}{unit}"
    if spec.get("statistic"):
        text = f"{text}, mean and {spec['statistic'].replace('3sigma', '3 sigma')}"
    return text


def netlist_label(config, bench, configuration):
    """Netlist of a bench's figures; an extracted label needs the drawn cells' layouts in the configuration."""
    if config not in NETLISTS:
        raise DatasheetError(f"no netlist mapping for configuration {config}")
    label = NETLISTS[config].get(bench, NETLISTS[config]["*"])
    if "extracted" in label:
        library = configuration.get("library", {})
        for name in EXTRACTED_CELLS[config]:
            drawn = bool(library.get("layout")) or any(
                cell.get("name") == name and cell.get("layout") for cell in configuration.get("cell", []))
            if not drawn:
                raise DatasheetError(f"{config}: {name} has no layout key, so it is not extracted")
    return label


def figure_lines(config, limits, values, verdicts, pending, configuration):
    """One line per locked row: row, limit, worst, where, netlist, kind, status, run."""
    lines = []
    for spec in limits:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        entries = values.get(name, [])
        verdict = verdicts.get(name)
        reason = pending_reason(pending, config, name)
        line = {"config": config, "row": name, "about": spec.get("about", ""), "limit": limit_text(spec),
                "kind": "stretch" if spec.get("stretch") else "binding",
                "netlist": netlist_label(config, bench, configuration),
                "run": f"signoff run signoff/{config}.toml", "worst": "", "where": "", "value": None}

        if entries:
            units = {unit for _, _, unit in entries}
            if units != {spec.get("unit", "")}:
                raise DatasheetError(f"{config}: row {name} printed in {', '.join(sorted(units))}, "
                                     f"the limit is in {spec.get('unit', 'no unit')}")
            where, value = worst(spec, [(where, value) for where, value, _ in entries])
            if verdict not in ("met", "missed"):
                raise DatasheetError(f"{config}: row {name} has figures but report.json says {verdict or 'nothing'}")
            unit = f" {spec['unit']}" if spec.get("unit") else ""
            status = f"missed, pending: {reason}" if verdict == "missed" and reason else verdict
            # A command bench with no_corners runs once; signoff files its figure under tt.
            if any(bench_entry.get("name") == bench and "no_corners" in bench_entry
                   for bench_entry in configuration.get("bench", [])):
                where = "one run, no SPICE corner"
            line.update(value=value, worst=f"{value:.4g}{unit}", where=where, status=status)
        elif reason is not None:
            if verdict == "met":
                raise DatasheetError(f"{config}: row {name} has no figure but report.json says met")
            line.update(status=f"pending: {reason}")
        else:
            raise DatasheetError(f"{config}: row {name} has no figure in values.csv "
                                 f"and is not in signoff/pending")
        lines.append(line)
    return lines


def render(lines, command):
    """reStructuredText list-table of the lines."""
    out = [f".. Generated by `{command}` from the sign-off runs. Do not edit.", "",
           ".. list-table:: Figures of the specification's rows",
           "   :header-rows: 1", "",
           "   * - Row", "     - Limit", "     - Worst", "     - Where", "     - Netlist",
           "     - Kind", "     - Status", "     - Run"]
    for line in lines:
        worst_text = line["worst"] or "not measured"
        cells = [f"{line['row']}: {line['about']}", line["limit"], worst_text, line["where"] or "-",
                 line["netlist"], line["kind"], line["status"], f"``{line['run']}``"]
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def table(command, root=ROOT, configs=("preamp", "preamp_core")):
    root = pathlib.Path(root)
    pending = read_pending(root / "signoff" / "pending")
    lines = []
    for config in configs:
        configuration = tomllib.loads((root / "signoff" / f"{config}.toml").read_text())
        limits = read_limits(root / configuration["include"])
        run = root / "build" / "signoff" / config
        values = read_values(run / "spec" / "values.csv")
        verdicts = read_report(run / "report.json")
        lines += figure_lines(config, limits, values, verdicts, pending, configuration)
    return lines, render(lines, command)


# plot data

VOS = re.compile(r"^vos_mv = (\S+)$", re.MULTILINE)


def offset_samples(folder, count):
    """The offset bench's vos_mv of every mismatch sample in a sign-off run folder, in sample order."""
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("*_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) != count:
        raise DatasheetError(f"{folder}: {len(logs)} sample runs, expected {count}")
    samples = []
    for log in logs:
        found = VOS.findall(log.read_text())
        if len(found) != 1:
            raise DatasheetError(f"{log}: {len(found)} vos_mv lines, expected 1")
        try:
            value = float(found[0])
        except ValueError:
            raise DatasheetError(f"{log}: garbled vos_mv {found[0]!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{log}: vos_mv not finite")
        samples.append(value)
    return np.array(samples)


def three_sigma(samples):
    """Mean minus and plus 3 sample standard deviations."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2:
        raise DatasheetError("need two or more samples")
    mean, sigma = samples.mean(), samples.std(ddof=1)
    return mean - 3 * sigma, mean + 3 * sigma


def loop_cases(folder, cases=("normal", "pad_outp", "pad_outn")):
    """Loop gain of each cmloop case in a run folder: case -> (freq, T, pm_deg, unity_hz)."""
    folder = pathlib.Path(folder)
    loops = {}
    for case in cases:
        path = folder / f"cmloop_{case}.txt"
        try:
            data = measure.read_wrdata(path)
            freq = measure.column(data, "frequency", path)
            loop = measure.tian_loop_gain(measure.column(data, "tian_v", path),
                                          measure.column(data, "tian_i", path))
            pm_deg, unity_hz = measure.phase_margin(freq, loop)
        except (MeasureError, OSError) as error:
            raise DatasheetError(str(error)) from None
        loops[case] = (freq, loop, pm_deg, unity_hz)
    return loops


def value_at(freq, values, target):
    """Linear interpolation in log frequency; the target must lie inside the sweep."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise DatasheetError(f"{target} Hz outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log10(target), np.log10(freq), values))
