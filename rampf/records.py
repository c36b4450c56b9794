"""Long records on the model: THD against amplitude at 20 kHz, and the response from 1 kHz to 1 MHz.

Run as ``python3 -m rampf.records thd|response PARAMS OUT_STEM`` with a parameter file written
by the model bench. Each record writes OUT_STEM.csv and OUT_STEM.png.
"""
import argparse
import math
import pathlib
import sys
import tempfile

import numpy as np

from rampf import measure, model

FS = model.FS
TONE_HZ = 20e3
WINDOW = 2000
SETTLE = 2000

# Clipping level of the THD record, differential peak: each output can swing from vcm
# down to about 0.1 V above vss before the second stage leaves saturation, at 1.2 V.
# An estimate, not a simulated figure.
SWING = 2 * (1.2 / 3 - 0.1)


def read_parameters(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    missing = set(model.NAMES) - set(values)
    if missing:
        raise model.ModelError(f"{path}: no {sorted(missing)}")
    return values


def describe(values, source):
    lines = [f"parameters: {source}"]
    for amp in (1, 2, 3):
        a0 = values[f"a{amp}_a0"]
        gbw = values[f"a{amp}_gbw"]
        lines.append(f"a{amp}: " + ("ideal" if a0 == 0 else f"A0 {20 * math.log10(a0):.2f} dB, GBW {gbw / 1e6:.2f} MHz, "
                                    f"offset {values[f'a{amp}_offset1'] * 1e3:.3g} / {values[f'a{amp}_offset2'] * 1e3:.3g} mV, "
                                    f"hold change {values[f'a{amp}_hold'] * 100:.3f}%"))
    lines.append(f"phases {values['phase1'] * 1e9:.1f} / {values['phase2'] * 1e9:.1f} ns")
    return lines


def thd_record(binary, values, folder, amplitudes):
    path = folder / "thd.params"
    model.write_parameters(path, dict(values, swing=SWING))
    rows = []
    for amplitude in amplitudes:
        vin, vout = model.run(binary, path, folder / "thd.txt", tone=(TONE_HZ, amplitude, SETTLE + WINDOW))
        samples = vout[-WINDOW:]
        gain = measure.tone(samples, FS, TONE_HZ)[0] / amplitude
        thd = measure.thd_db(samples - np.mean(samples), FS, TONE_HZ)
        rows.append((amplitude, float(np.max(abs(samples))), 20 * math.log10(gain), max(thd, -300.0)))
    return rows


def response_record(binary, values, folder, kilohertz):
    rows = []
    for name, settings in (("model", values), ("ideal", model.parameters(
            {key: values[key] for key in model.CAPACITORS}, phase=values["phase1"]))):
        path = folder / f"{name}.params"
        model.write_parameters(path, settings)
        phases = {}
        for k in sorted({k + step for k in kilohertz for step in (-1, 0, 1)} - {0, 1001}):
            # a cosine at fs/2, where every sample of a sine is zero
            phase = 90.0 if 2 * k * 1e3 == FS else 0.0
            gain = model.tone_gain(binary, path, folder, k * 1e3, 0.1, WINDOW, SETTLE, phase)[0]
            phases[k] = gain
        column = []
        for k in kilohertz:
            gain = phases[k]
            lower = k - 1 if k - 1 in phases else k
            upper = k + 1 if k + 1 in phases else k
            step = np.angle(phases[upper] / phases[lower])
            delay = -step / (2 * np.pi * (upper - lower) * 1e3)
            column.append((20 * math.log10(abs(gain)), delay * 1e6))
        rows.append(column)
    return [(k * 1e3, *model_row, *ideal_row) for k, model_row, ideal_row in zip(kilohertz, *rows)]


def write_csv(path, header, columns, rows):
    lines = [f"# {line}" for line in header] + [",".join(columns)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def plot_thd(path, rows, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    amplitude = np.array([row[0] for row in rows])
    thd = np.array([row[3] for row in rows])
    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(amplitude * 2, np.maximum(thd, -160), marker="o", markersize=3)
    axis.axhline(-50, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input, V peak-to-peak differential")
    axis.set_ylabel("THD at 20 kHz, dB (floor -160)")
    axis.set_ylim(-165, 0)
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_response(path, rows, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = np.array(rows)
    figure, (gain, delay) = pyplot.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    gain.semilogx(data[:, 0], data[:, 1], label="measured op-amps")
    gain.semilogx(data[:, 0], data[:, 3], linestyle="--", label="ideal op-amps")
    gain.set_ylabel("gain, dB")
    gain.set_ylim(-60, 5)
    gain.legend(fontsize=8)
    gain.grid(True, which="both", linewidth=0.3)
    gain.set_title(title, fontsize=9)
    delay.semilogx(data[:, 0], data[:, 2])
    delay.semilogx(data[:, 0], data[:, 4], linestyle="--")
    delay.set_ylabel("group delay, us")
    delay.set_xlabel("frequency, Hz")
    delay.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m rampf.records")
    parser.add_argument("record", choices=("thd", "response"))
    parser.add_argument("params")
    parser.add_argument("stem")
    parser.add_argument("--source", default="", help="what run wrote the parameter file")
    parser.add_argument("--binary", default="build/model/rampf_model_bench")
    options = parser.parse_args(arguments)

    values = read_parameters(options.params)
    source = options.source or options.params
    stem = pathlib.Path(options.stem)
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        if options.record == "thd":
            amplitudes = np.round(np.arange(0.01, 0.801, 0.01), 4)
            rows = thd_record(options.binary, values, folder, amplitudes)
            header = describe(values, source) + [
                f"clipping at {SWING:.3f} V differential peak on every op-amp output (an estimate)",
                f"20 kHz tone, THD of harmonics 2 to 10 over {WINDOW} samples after {SETTLE}, floor -300 dB"]
            write_csv(stem.with_suffix(".csv"), header,
                      ["amplitude_v", "output_peak_v", "gain_db", "thd_db"], rows)
            plot_thd(stem.with_suffix(".png"), rows, "Model THD at 20 kHz against input level")
        else:
            kilohertz = sorted({int(round(k)) for k in np.geomspace(1, 1000, 61)})
            rows = response_record(options.binary, values, folder, kilohertz)
            header = describe(values, source) + [
                "tones of 0.1 V at whole kHz, gain over 2000 samples after 2000, group delay from the "
                "phase of the tones 1 kHz either side"]
            write_csv(stem.with_suffix(".csv"), header,
                      ["freq_hz", "gain_db", "group_delay_us", "gain_ideal_db", "group_delay_ideal_us"], rows)
            plot_response(stem.with_suffix(".png"), rows, "Model response, measured and ideal op-amps")
    print(f"wrote {stem.with_suffix('.csv')} and {stem.with_suffix('.png')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (model.ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"rampf.records: {error}", file=sys.stderr)
        sys.exit(1)
