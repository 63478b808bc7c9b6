"""The datasheet's plots from a signoff run of signoff/pistune.toml:
python3 runs/plots.py build/signoff/pistune doc/plots RUN_NAME"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pistune import measure

CORNERS = ("tt", "ss", "ff")
SIZE = (5.0, 3.2)
DPI = 100


def table(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing")
    return np.loadtxt(path, ndmin=2)


def save(figure, target, name, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(target / name, dpi=DPI)
    plt.close(figure)


def response(source, target, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(source / "spec" / "trim" / f"{corner}_temp_27" / "tester" / "ac.txt")
        gain = 20 * np.log10(np.hypot(data[:, 1], data[:, 2]))
        axes.plot(data[:, 0] / 1e6, gain, label=corner)
    axes.set(xlabel="frequency (MHz)", ylabel="gain (dB)", title="response at the trimmed codes, 27 C")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, target, "response.png", run)


def f0_codes(source, target, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(source / "spec" / "model" / corner / "model" / "sweeps.txt")
        line, = axes.plot(data[:, 0], data[:, 1] / 1e6, ".", markersize=3, label=f"{corner} transistors")
        axes.plot(data[:, 0], data[:, 3] / 1e6, "-", color=line.get_color(), linewidth=0.8, label=f"{corner} model")
    axes.axhspan(197, 203, color="0.85", zorder=0)
    axes.set(xlabel="f0 code", ylabel="f0 (MHz)", title="f0 at the trimmed Q code")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(figure, target, "f0_codes.png", run)


def steps(source, target, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for temp in (0, 70):
        data = table(source / "spec" / "drift" / f"tt_temp_{temp}" / "tester" / "step.txt")
        axes.plot(data[:, 0] * 1e9, data[:, 1] * 1e3, linewidth=0.8, label=f"{temp} C")
    axes.set(xlabel="time (ns)", ylabel="differential output (mV)",
             title="1 mV input step at tt with the 27 C codes")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, target, "steps.png", run)


def nearest_level(folder, window):
    """The dr bench's two-tone record whose IM3 over its last window lies nearest -40 dBc, its input
    in uV and the window's start."""
    records = sorted(folder.glob("tones_*uv.txt"))
    if not records:
        sys.exit(f"plots: no two-tone records in {folder}")
    best = None
    for path in records:
        data = table(path)
        settle = data[-1, 0] - window
        low, high, below, above = measure.tone_amplitudes(data[:, 0], data[:, 1], (199e6, 201e6, 197e6, 203e6),
                                                          settle, settle + window)
        distance = abs(20 * np.log10(max(below, above) / min(low, high)) + 40)
        if best is None or distance < best[0]:
            best = (distance, data, int(path.stem.split("_")[1].removesuffix("uv")), settle)
    return best[1:]


def spectrum(source, target, run, window=1e-6):
    # the window is the record's last microsecond, as the dr bench fits it, so the lines are fitted
    # at the odd MHz where the tones and their products fall rather than read from FFT bins
    data, microvolts, settle = nearest_level(source / "spec" / "dr" / "tt" / "tester", window)
    lines = np.arange(189e6, 212e6, 2e6)
    amplitudes = np.array(measure.tone_amplitudes(data[:, 0], data[:, 1], lines, settle, settle + window))
    level = 20 * np.log10(np.maximum(amplitudes / np.sqrt(2), 1e-12))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(lines / 1e6, -160, level, linewidth=2)
    axes.set(xlabel="frequency (MHz)", ylabel="output per line (dBV rms)", ylim=(-160, 0),
             title=f"two tones of {microvolts / 1e3:.3f} mV in at 199 and 201 MHz, tt")
    axes.grid(alpha=0.3)
    save(figure, target, "two_tones.png", run)


def main(source, target, run):
    source, target = Path(source), Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for plot in (response, f0_codes, steps, spectrum):
        plot(source, target, run)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
