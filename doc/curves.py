"""TARQ datasheet curves"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
DPI = 100


def decibels(response):
    return 20 * np.log10(np.maximum(np.abs(response), 1e-30))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def response(spec, out):
    figure, (corners, codes) = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)

    # plot the three corners at code 8
    for corner in CORNERS:
        table = measure.read_table(spec / "ac" / corner / "ac.txt", ["h"])
        corners.semilogx(table["scale"], decibels(table["h"]), label=corner)
    corners.set_title("code 8, three corners")

    # plot every trim code at tt
    sweeps = sorted((spec / "trim" / "tt").glob("sweep*"))
    if len(sweeps) != 16:
        raise measure.MeasurementError(f"trim run holds {len(sweeps)} codes, not 16")
    colours = plt.cm.viridis(np.linspace(0, 1, len(sweeps)))
    for colour, sweep in zip(colours, sweeps):
        table = measure.read_table(sweep / "ac.txt", ["h"])
        codes.semilogx(table["scale"], decibels(table["h"]), color=colour, linewidth=0.8)
    codes.set_title("codes 0 to 15 at tt (27 C, 1.2 V)")

    for axes in (corners, codes):
        axes.set_xlim(100, 10e3)
        axes.set_ylim(-20, 3)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", linewidth=0.3)
    corners.set_ylabel("gain vout / vin (dB)")
    corners.legend(fontsize=8)
    save(figure, out / "response.png")


def tone_track(time, value):
    time, value = measure.resample(time, value, 1e-5)
    starts, amplitudes = measure.track_tone(time, value)
    reference = np.mean(amplitudes[(starts >= 5e-3) & (starts + 2e-3 <= 10e-3 + 1e-9)])
    return 1e3 * (starts + 1e-3), 20 * np.log10(np.maximum(amplitudes, 1e-30) / reference)


def stress(spec, records, model_folder, out):
    figure, (wave, track) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    transistors = measure.read_table(spec / "stress" / "tt" / "stress.txt", ["y"])
    wave.plot(1e3 * transistors["scale"], 1e3 * transistors["y"], linewidth=0.6, color="black")
    wave.set_ylabel("vout - vsg (mV)")
    wave.set_title("stress input at tt, transistors with four transconductors")

    # compare the tracked 1 kHz component
    three = measure.read_table(records / "stress.txt", ["y"])
    record = model.read_record(model_folder / "tt" / "stress_spec.txt")
    traces = [(transistors["scale"], transistors["y"], "transistors, four", "black", "-"),
              (three["scale"], three["y"], "transistors, three", "tab:red", "-"),
              (record["time"], record["four"], "model, four", "tab:blue", "--"),
              (record["time"], record["three"], "model, three", "tab:orange", "--")]
    for time, value, label, colour, style in traces:
        centre, level = tone_track(time, value)
        track.plot(centre, level, style, color=colour, label=label, linewidth=1)
    track.axhline(1.0, color="grey", linewidth=0.5)
    track.axvspan(10, 10 + 1e3 * 4 / 105, color="grey", alpha=0.15)
    track.set_xlabel("time (ms)")
    track.set_ylabel("1 kHz component (dB)")
    track.set_ylim(-25, 5)
    track.legend(fontsize=8, ncol=2)
    for axes in (wave, track):
        axes.grid(True, linewidth=0.3)
    save(figure, out / "stress.png")


def noise(spec, out, shown=4):
    vectors = measure.read_raw(spec / "noise" / "tt" / "noise.raw")
    spectra = dict(vectors)
    frequency = spectra["frequency"]
    shares = measure.noise_shares(vectors, 100.0, 10e3)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.loglog(frequency, 1e9 * spectra["onoise_spectrum"], color="black", label="total")
    for device in list(shares)[:shown]:
        name = ".".join(part for part in device.split(".")[1:] if not part.startswith("n") or part == "n")
        axes.loglog(frequency, 1e9 * spectra[f"onoise_{device}"], linewidth=0.8,
                    label=f"{name} ({shares[device] * 1e6:.1f} uV)")
    axes.axvspan(100, 10e3, color="grey", alpha=0.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("output noise at tt, largest devices")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out / "noise.png")


def thd(spec, model_folder, out):
    table = np.loadtxt(model_folder / "thd_sweep.txt", skiprows=1, ndmin=2)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for frequency, colour in zip(sorted(set(table[:, 0])), ("tab:green", "tab:blue", "tab:purple")):
        rows = table[table[:, 0] == frequency]
        axes.loglog(rows[:, 1], 100 * rows[:, 2], "-", color=colour, label=f"model, four, {frequency:.0f} Hz")
        axes.loglog(rows[:, 1], 100 * rows[:, 3], ":", color=colour, label=f"model, three, {frequency:.0f} Hz")

    # add the transistor points of the distortion search at tt
    points = []
    for folder in sorted((spec / "thd" / "tt").glob("thd_*mV")):
        match = re.search(r"(?m)^\.param freq=(\S+)", (folder / "run.sp").read_text())
        amplitude = float(folder.name[4:-2])
        if not match:
            raise measure.MeasurementError(f"{folder}: no tone frequency in run.sp")
        frequency = float(match.group(1))
        tone = measure.read_table(folder / "tone.txt", ["y"])
        points.append((amplitude, measure.settled_thd(tone["scale"], tone["y"], frequency)))
    if not points:
        raise measure.MeasurementError("distortion run holds no tone")
    points.sort()
    axes.loglog([a for a, _ in points], [100 * d for _, d in points], "ko", markersize=3,
                label="transistors, centre")
    axes.axhline(1.0, color="grey", linewidth=0.5)
    axes.set_xlabel("input amplitude (mV peak)")
    axes.set_ylabel("THD (%)")
    axes.set_ylim(1e-3, 100)
    axes.set_title("THD against amplitude at tt")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out / "thd.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="build/signoff/tarq", help="folder of a signoff run of tarq.toml")
    parser.add_argument("--records", default="build/signoff/records.sim.stress3/spec/stress3/tt")
    parser.add_argument("--model", default="build/model", help="folder of make model-stress and model-thd")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--curves", default="response,stress,noise,thd",
                        help="which curves to draw, with commas between them")
    args = parser.parse_args()
    chosen = args.curves.split(",")
    unknown = set(chosen) - {"response", "stress", "noise", "thd"}
    if unknown:
        sys.exit(f"curves: no curve named {', '.join(sorted(unknown))}")
    spec = pathlib.Path(args.signoff) / "spec"
    out = pathlib.Path(args.out)
    try:
        if "response" in chosen:
            response(spec, out)
        if "stress" in chosen:
            stress(spec, pathlib.Path(args.records), pathlib.Path(args.model), out)
        if "noise" in chosen:
            noise(spec, out)
        if "thd" in chosen:
            thd(spec, pathlib.Path(args.model), out)
    except (measure.MeasurementError, OSError, ValueError, KeyError) as error:
        sys.exit(f"curves: {error}")


if __name__ == "__main__":
    main()
