#!/usr/bin/env python3
"""Datasheet table and plots from the sign-off runs and a few extra sweeps."""
import argparse
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fg import datasheet  # noqa: E402
from fg.datasheet import DatasheetError  # noqa: E402
from fg.measure import MeasureError, column, read_wrdata  # noqa: E402
from fg.runs import RunError, extracted_swaps, run_all  # noqa: E402

COMMAND = "make datasheet"
DOC = ROOT / "doc"
WORK = ROOT / "build" / "datasheet"
SIGNOFF = ROOT / "build" / "signoff" / "preamp"
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
TONE = 22.5e3
NOISE_CORNERS = ["tt", "ss_hot"]
DATA = {"benches/ac_sweep.sp": "ac_sweep.txt", "benches/noise_spectrum.sp": "noise_spectrum.txt"}
SERVO_SWEEP = "benches/servo_sweep.sp"
SERVO_NAMES = ["sweep_servo", "sweep_offset_v", "sweep_gain_db"]
SIZE = (6.4, 4.2)
DPI = 100


def limits():
    text = tomllib.loads(LIMITS.read_text())
    return [entry["name"] for entry in text["corner"]], {spec["name"]: spec for spec in text["spec"]}


def save(figure, name):
    figure.savefig(DOC / name, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote doc/{name}")


# sweeps

def sweep_jobs(corners):
    jobs = [{"deck": "benches/ac_sweep.sp", "names": ["gain_db"], "corner": corner,
             "swaps": extracted_swaps("benches/ac_sweep.sp"), "folder": WORK / f"ac_{corner}"}
            for corner in corners]
    jobs += [{"deck": "benches/noise_spectrum.sp", "names": ["vn_nv"], "corner": corner,
              "folder": WORK / f"noise_{corner}"} for corner in NOISE_CORNERS]
    return jobs


def servo_jobs(corners):
    return [{"deck": SERVO_SWEEP, "names": SERVO_NAMES, "corner": corner, "every": True,
             "swaps": extracted_swaps(SERVO_SWEEP), "folder": WORK / f"servo_{corner}"}
            for corner in corners]


# plots

def gain_plot(corners, spec, printed, values):
    signed = {}
    for where, value, _ in values["gain"]:
        signed.setdefault(where, value)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        path = WORK / f"ac_{corner}" / "ac_sweep.txt"
        data = read_wrdata(path)
        freq = column(data, "frequency", path)
        gain = 20 * np.log10(np.abs(column(data, "gd", path)))
        spot = datasheet.value_at(freq, gain, TONE)

        # The sweep must agree with its own deck and with the sign-off run it is shown beside.
        for source, reference in (("the sweep deck", printed[corner]), ("values.csv", signed.get(corner))):
            if reference is None or abs(spot - reference) > 0.05:
                raise DatasheetError(f"{path}: {spot:.3f} dB at 22.5 kHz, {source} has {reference} dB")
        axes.semilogx(freq, gain, label=f"{corner} ({spot:.1f} dB)")
    axes.axhline(spec["min"], color="red", linestyle="--", linewidth=1, label=f"limit {spec['min']:g} dB")
    axes.axvline(TONE, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, outp - outn over bridge EMF (dB)")
    axes.set_title("Differential gain of the whole chain, every leaf extracted")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    save(figure, "datasheet_gain.png")


def noise_plot(spot):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, corner in zip(panels, NOISE_CORNERS):
        path = WORK / f"noise_{corner}" / "noise_spectrum.txt"
        data = read_wrdata(path)
        freq, total, pair, loads, switches = (column(data, name, path)
                                              for name in ("frequency", "total", "pair", "loads", "switches"))
        if abs(datasheet.value_at(freq, total * 1e9, TONE) - spot[corner]) > 0.01 * spot[corner]:
            raise DatasheetError(f"{path}: sweep at 22.5 kHz differs from the spot figure {spot[corner]:.3f} nV/rtHz")

        # The shares are uncorrelated, so the rest is what their powers leave of the total.
        known = pair ** 2 + loads ** 2 + switches ** 2
        if np.any(known > total ** 2 * 1.001):
            raise DatasheetError(f"{path}: the device shares exceed the total")
        rest = np.sqrt(np.clip(total ** 2 - known, 0, None))

        for name, trace, style in (("total", total, "k-"), ("pair", pair, "-"), ("loads", loads, "-"),
                                   ("switches", switches, "-"), ("rest", rest, "--")):
            axes.loglog(freq, trace * 1e9, style, label=name)
        axes.axvline(TONE, color="gray", linestyle=":", linewidth=1)
        axes.set_title(f"{corner}: {spot[corner]:.2f} nV/rtHz at 22.5 kHz", fontsize=9)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("input-referred noise (nV/rtHz)")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=5, fontsize=8, frameon=False)
    figure.suptitle("Amplifier input noise and device shares, leaves from their schematics", fontsize=11)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, "datasheet_noise.png")


def offset_plot(spec, values):
    samples = datasheet.offset_samples(SIGNOFF / "spec" / "offset", spec["samples"])
    low, high = datasheet.three_sigma(samples)
    bounds = sorted(value for _, value, _ in values["offset"])
    if len(bounds) != 2 or not np.allclose([low, high], bounds, rtol=1e-6, atol=1e-9):
        raise DatasheetError(f"mean and 3 sigma of the sample logs ({low:.4f}, {high:.4f} mV) "
                             f"differ from values.csv ({', '.join(f'{b:.4f}' for b in bounds)})")

    # The samples sit far inside the limit, so an inset shows them at a readable scale.
    figure, axes = plt.subplots(figsize=SIZE)
    zoom = axes.inset_axes([0.56, 0.3, 0.4, 0.45])
    span = max(abs(low), abs(high)) * 1.3
    for panel, width in ((axes, 0.25), (zoom, span / 15)):
        edges = np.arange(-np.ceil(spec["max"] / width + 4) * width, spec["max"] + 5 * width, width)
        panel.hist(samples, bins=edges, color="tab:blue", edgecolor="white")
        for bound in (low, high):
            panel.axvline(bound, color="black", linestyle=":", linewidth=1.5)
    for bound in (spec["min"], spec["max"]):
        axes.axvline(bound, color="red", linestyle="--", linewidth=1.5)
    zoom.set_xlim(-span, span)
    zoom.tick_params(labelsize=7)
    axes.plot([], [], "r--", label=f"3 sigma limit {spec['min']:g} to {spec['max']:g} mV")
    axes.plot([], [], "k:", label=f"mean and 3 sigma: {low:.2f} to {high:.2f} mV")
    axes.set_xlim(spec["min"] - 1, spec["max"] + 1)
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Offset of {len(samples)} mismatch samples at tt, every leaf extracted")
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    save(figure, "datasheet_offset.png")


def cmloop_plot(spec, values):
    where, worst_pm = datasheet.worst(spec, [(where, value) for where, value, _ in values["cm_phase_margin"]])
    corners = ["tt"] + ([where] if where != "tt" else [])
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, color in zip(corners, ("tab:blue", "tab:red")):
        loops = datasheet.loop_cases(SIGNOFF / "spec" / "cmloop" / corner)
        case = min(loops, key=lambda name: loops[name][2])
        freq, loop, pm_deg, unity_hz = loops[case]
        if corner == where and abs(pm_deg - worst_pm) > 0.05:
            raise DatasheetError(f"cmloop at {corner}: {pm_deg:.2f} deg from the data, {worst_pm:.2f} in values.csv")
        label = f"{corner}, {case.replace('_', ' on ')}: {pm_deg:.1f} deg"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(loop)), color=color, label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), color=color)
        magnitude.axvline(unity_hz, color=color, linestyle=":", linewidth=1)
        phase.axvline(unity_hz, color=color, linestyle=":", linewidth=1)
        phase.plot([unity_hz], [pm_deg - 180], "o", color=color)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    phase.axhline(spec["min"] - 180, color="red", linestyle="--", linewidth=1,
                  label=f"phase at the {spec['min']:g} deg margin limit")
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Common-mode loop gain, core from schematic subcells", fontsize=11)
    magnitude.legend(fontsize=8, loc="lower left")
    phase.legend(fontsize=8, loc="lower left")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    save(figure, "datasheet_cmloop.png")


def servo_plot(corners, results, spec):
    """Gain at 22.5 kHz against bridge offset, servo off and on, from servo_sweep.sp at each corner."""
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner, result in zip(corners, results):
        mode, offset, gain = (np.array(result[name]) for name in SERVO_NAMES)
        if not len(mode) == len(offset) == len(gain):
            raise DatasheetError(f"servo sweep at {corner}: {len(mode)} modes, {len(offset)} offsets, "
                                 f"{len(gain)} gains")
        for axes, servo in zip(panels, (0, 1)):
            chosen = mode == servo
            if not np.any(chosen):
                raise DatasheetError(f"servo sweep at {corner}: no point with the servo {'on' if servo else 'off'}")
            axes.plot(offset[chosen] * 1e3, gain[chosen], marker=".", label=corner)
    for axes, title in zip(panels, ("servo off", "servo on")):
        axes.axhline(spec["min"], color="red", linestyle="--", linewidth=1, label=f"limit {spec['min']:g} dB")
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("bridge offset (mV)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("gain at 22.5 kHz (dB)")
    panels[1].legend(fontsize=8, loc="lower center")
    figure.suptitle("Gain against DC bridge offset, every leaf extracted", fontsize=11)
    figure.tight_layout()
    save(figure, "datasheet_servo.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table-only", action="store_true", help="write the table and skip the sweeps and plots")
    args = parser.parse_args()

    try:
        _, text = datasheet.table(COMMAND)
        (DOC / "datasheet_figures.rst").write_text(text)
        print("wrote doc/datasheet_figures.rst")
        if args.table_only:
            return 0

        corners, specs = limits()
        values = datasheet.read_values(SIGNOFF / "spec" / "values.csv")
        jobs = sweep_jobs(corners)
        servo = servo_jobs(corners)

        # Data files left by an earlier run would stand in for a sweep that failed.
        for job in jobs:
            (job["folder"] / DATA[job["deck"]]).unlink(missing_ok=True)
        results = run_all(jobs + servo)
        servo_results, results = results[len(jobs):], results[:len(jobs)]
        gain = {job["corner"]: result["gain_db"] for job, result in zip(jobs, results) if "gain_db" in result}
        spot = {job["corner"]: result["vn_nv"] for job, result in zip(jobs, results) if "vn_nv" in result}

        gain_plot(corners, specs["gain"], gain, values)
        noise_plot(spot)
        offset_plot(specs["offset"], values)
        cmloop_plot(specs["cm_phase_margin"], values)
        servo_plot(corners, servo_results, specs["gain"])
    except (DatasheetError, MeasureError, RunError, OSError) as error:
        sys.exit(f"datasheet: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
