"""Datasheet plots from a sign-off run folder."""
import argparse
import csv
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
from rampf import filterrun, loop, measure, transfer  # noqa: E402

# tone plan and loop states from the benches' own post scripts
import filter_tone  # noqa: E402
import opamp_loop  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MARKERS = {"tt": "o", "slow": "v", "fast": "^"}
WIDTH = 5.0
DPI = 100
TONE_HZ = 2e4
MODEL_COLUMNS = ("freq_hz", "gain_db", "group_delay_us")


class PlotError(Exception):
    pass


# inputs

def corner_supplies():
    with open(ROOT / "signoff" / "rampf.limits.toml", "rb") as limits:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(limits)["corner"]}


def read_model(path):
    """Model response, the CSV file of the response record (freq_hz, gain_db, group_delay_us)."""
    with open(path, newline="") as source:
        reader = csv.DictReader(line for line in source if not line.startswith("#"))
        missing = [name for name in MODEL_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        try:
            rows = [[float(row[name]) for name in MODEL_COLUMNS] for row in reader]
        except (TypeError, ValueError) as error:
            raise PlotError(f"{path}: line {reader.line_num}: {error}") from error
    data = np.array(rows, dtype=float).reshape(-1, len(MODEL_COLUMNS))
    if len(data) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: needs two or more finite rows with rising frequency")
    return dict(zip(MODEL_COLUMNS, data.T))


def tone_figures(run):
    """Transistor gains at 20 and 100 kHz from each corner's filter_tone log, where present."""
    points = {}
    for corner in CORNERS:
        log = run / "spec" / "filter_tone" / corner / "post.log"
        if not log.is_file():
            continue
        figures = {}
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name.strip()] = value.strip()
        try:
            points[corner] = (float(figures["gain20_db"]), float(figures["gain100_db"]))
        except (KeyError, ValueError):
            print(f"plots: no transistor gains in {log}, none drawn for {corner}", file=sys.stderr)
    return points


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# response

def plot_magnitude(path, model, points):
    figure, (full, passband) = plt.subplots(2, 1, figsize=(WIDTH, 4.4))
    wide = np.logspace(3, np.log10(filterrun.FS / 2), 600)
    narrow = np.linspace(1e3, 150e3, 600)
    for axis, freq in ((full, wide), (passband, narrow)):
        axis.plot(freq / 1e3, 20 * np.log10(abs(transfer.response(freq))), color="C0",
                  label="derived, quantised capacitors")
        if model is not None:
            axis.plot(model["freq_hz"] / 1e3, model["gain_db"], color="C1", linestyle="--", label="model")
        for corner, gains in points.items():
            axis.plot([TONE_HZ / 1e3, transfer.CORNER_HZ / 1e3], gains, linestyle="none", marker=MARKERS[corner], color="C3",
                      fillstyle="none", label=f"transistors, {corner}")
        axis.grid(True, which="both", linewidth=0.3)
        axis.set_ylabel("Gain (dB)")

    full.set_xscale("log")
    full.set_xlim(1, filterrun.FS / 2e3)
    full.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    full.set_xlabel("Frequency (kHz)")
    full.set_ylim(-50, 5)
    passband.set_xlim(0, 150)
    passband.set_ylim(-6, 1)
    passband.set_xlabel("Frequency (kHz)")
    full.legend(fontsize=7, loc="lower left")
    save(figure, path)


def plot_group_delay(path, model):
    figure, axis = plt.subplots(figsize=(WIDTH, 3.2))
    freq = np.linspace(1e3, 200e3, 800)
    axis.plot(freq / 1e3, transfer.group_delay(freq) * 1e6, color="C0", label="derived, quantised capacitors")
    if model is not None:
        keep = model["freq_hz"] <= freq[-1]
        axis.plot(model["freq_hz"][keep] / 1e3, model["group_delay_us"][keep], color="C1", linestyle="--",
                  label="model")
    axis.axvline(80, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlim(0, 200)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Group delay (us)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    save(figure, path)


# output spectrum

def tone_samples(run, corner):
    """The 20 kHz record of filter_tone, read at the falls of phi1d as the bench reads it, in its window."""
    vdd = corner_supplies()[corner]
    record = filterrun.read(run / "spec" / "filter_tone" / corner / "tone.raw", vdd)
    if not record.settled:
        raise PlotError(f"filter_tone at {corner}: a common mode never settled, so there is no tone window")
    count = int(filterrun.FS / TONE_HZ)
    window = record.window(max(filter_tone.SWITCH, record.startup) + filter_tone.SETTLE_LOW, count)
    return record.output(window)


def plot_spectrum(path, samples):
    freq, amplitude = measure.spectrum(samples, filterrun.FS)
    fundamental = amplitude[np.argmin(abs(freq - TONE_HZ))]
    floor = -120.0
    level = np.maximum(20 * np.log10(np.maximum(amplitude, 1e-30) / fundamental), floor)
    harmonic = np.isin(np.round(freq / TONE_HZ), np.arange(2, 11))

    figure, axis = plt.subplots(figsize=(WIDTH, 3.2))
    axis.vlines(freq / 1e3, floor, level, color="0.6", linewidth=1)
    axis.vlines(freq[harmonic] / 1e3, floor, level[harmonic], color="C3", linewidth=1.5,
                label="harmonics 2 to 10")
    axis.plot(freq / 1e3, level, linestyle="none", marker=".", color="0.3", markersize=3)
    axis.set_xlim(-10, filterrun.FS / 2e3 + 10)
    axis.set_ylim(floor, 10)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBc)")
    axis.grid(True, linewidth=0.3)
    thd = measure.thd_db(samples, filterrun.FS, TONE_HZ)
    chopper = measure.spur_db(samples, filterrun.FS, TONE_HZ, filterrun.FS / 2)
    axis.legend(fontsize=7, loc="upper right", title=f"THD {thd:.1f} dB, 1 MHz {chopper:.1f} dBc",
                title_fontsize=7)
    save(figure, path)


# op-amp loop gain

def worst_a3(folder):
    """A3's state with the least phase margin: its name, margin, frequency and loop gain."""
    cases = {}
    for tag in opamp_loop.STATES:
        frequency, gain, _ = loop.loop_gain(folder, 3, tag)
        cases[tag] = (frequency, gain, loop.margin(frequency, gain, loop.LEAKAGE_CORNER)[1])
    tag, margin = loop.worst({tag: case[2] for tag, case in cases.items()})
    return opamp_loop.STATES[tag], margin, cases[tag][0], cases[tag][1]


def loop_curves(run):
    curves = []
    for corner in CORNERS:
        folder = run / "spec" / "opamp_loop" / corner
        if folder.is_dir():
            curves.append((corner, *worst_a3(folder)))
    if not curves:
        raise PlotError(f"{run}: no opamp_loop run folder")
    return curves


def plot_loop_gain(path, curves):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(WIDTH, 4.4), sharex=True)
    for number, (corner, state, margin, frequency, gain) in enumerate(curves):
        keep = frequency >= loop.LEAKAGE_CORNER
        label = f"{corner}, {state.replace('_', ' ')}, {margin:.1f} deg"
        magnitude.semilogx(frequency[keep], 20 * np.log10(abs(gain[keep])), color=f"C{number}", label=label)
        phase.semilogx(frequency[keep], loop.unwrapped_phase_deg(gain[keep]), color=f"C{number}")

    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylim(-225, 45)
    phase.set_yticks(range(-180, 1, 45))
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=7, loc="lower left", title="A3, worst state, phase margin", title_fontsize=7)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/rampf", type=pathlib.Path,
                        help="signoff run folder (default build/signoff/rampf)")
    parser.add_argument("--model", type=pathlib.Path, help="model response, CSV with " + ", ".join(MODEL_COLUMNS))
    parser.add_argument("--corner", default="tt", choices=CORNERS, help="corner of the output spectrum")
    parser.add_argument("--out", default=ROOT / "doc", type=pathlib.Path, help="folder for the PNG files")
    args = parser.parse_args()

    # every input is read before the first file is written
    if not (args.run / "spec").is_dir():
        raise PlotError(f"{args.run}: not a signoff run folder, it has no spec folder")
    model = read_model(args.model) if args.model else None
    points = tone_figures(args.run)
    samples = tone_samples(args.run, args.corner)
    curves = loop_curves(args.run)

    plot_magnitude(args.out / "rampf_magnitude.png", model, points)
    plot_group_delay(args.out / "rampf_group_delay.png", model)
    plot_spectrum(args.out / "rampf_spectrum.png", samples)
    plot_loop_gain(args.out / "rampf_loop_gain.png", curves)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, measure.MeasureError, loop.LoopError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
