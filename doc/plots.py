#!/usr/bin/env python3
"""The datasheet's curves, from the run folders of one sign-off run: python3 doc/plots.py SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is build/signoff/lilsarcal/spec after `signoff run signoff/lilsarcal.toml`. It writes:
    model_dnl_inl.png   DNL and INL of the draw with the largest |DNL| over the corners (model)
    model_spectrum.png  the spectrum of that draw's coherent sine (model)
    trim_curve.png      the comparator threshold against the trim code at each corner (cmp_trim)
    cmp_memory.png      the comparator threshold against the previous input at each corner (cmp_memory)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cmp_trim  # noqa: E402
import model as model_bench  # noqa: E402
import run_model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (6.0, 3.4)
DPI = 80


class PlotError(Exception):
    pass


def corner_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: run the sign-off first")
    return folder


def model_draws(spec):
    """{corner: [Draw]} from the Icarus records of the model bench."""
    found = {}
    for corner in CORNERS:
        files = sorted((corner_folder(spec, "model", corner) / "model").glob("icarus_*.txt"))
        if not files:
            raise PlotError(f"no model records at {corner}")
        found[corner] = [draw for path in files for draw in run_model.read_draws(path)]
    return found


def worst_draw(draws):
    """(corner, draw) of the largest |DNL|."""
    best = None
    for corner, records in draws.items():
        for record in records:
            dnl, _ = run_model.linearity(record.transitions)
            if best is None or dnl > best[0]:
                best = (dnl, corner, record)
    return best[1], best[2]


def plot_linearity(corner, record, path):
    t = np.asarray(record.transitions)
    lsb = (t[-1] - t[0]) / (len(t) - 1)
    dnl = np.diff(t) / lsb - 1.0
    inl = (t - t[0]) / lsb - np.arange(len(t))
    fig, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    axes[0].plot(np.arange(1, len(dnl) + 1), dnl, lw=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(np.arange(1, len(inl) + 1), inl, lw=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Model after calibration, draw {record.draw} of the largest |DNL|, {corner}", fontsize=9)
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_spectrum(corner, record, path):
    x = np.asarray(record.sine, dtype=float)
    x = x - x.mean()
    window_power = np.abs(np.fft.rfft(x)) ** 2
    db = 10 * np.log10(window_power / window_power.max() + 1e-30)
    freq = np.arange(len(db)) / len(x)
    sndr = run_model.sndr_db(record.sine, record.sine_cycles)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(freq[1:], db[1:], lw=0.6)
    ax.set_xlabel("frequency / sample rate")
    ax.set_ylabel("dB to the signal")
    ax.set_ylim(-120, 5)
    ax.set_title(f"Model, {len(x)}-point coherent sine, {record.sine_cycles} cycles, draw {record.draw}, "
                 f"{corner}: SNDR {sndr:.1f} dB", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def trim_curves(spec):
    curves = {}
    for corner in CORNERS:
        folder = corner_folder(spec, "cmp_trim", corner)
        thresholds = {}
        for first, stop in cmp_trim.parts():
            log = folder / f"cmp_trim_{first:02d}.log"
            if not log.is_file():
                raise PlotError(f"{log} is missing")
            found, _ = cmp_trim.read_part(log.read_text(), first, stop)
            thresholds.update(found)
        curves[corner] = [thresholds[k] for k in range(cmp_trim.CODES)]
    return curves


def plot_trim(curves, path):
    fig, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner, th in curves.items():
        axes[0].plot(range(len(th)), th, lw=1, label=corner)
        axes[1].plot(range(1, len(th)), np.diff(th), lw=0.8, label=corner)
    axes[0].set_xlabel("trim code")
    axes[0].set_ylabel("threshold (mV)")
    axes[1].set_xlabel("trim code")
    axes[1].set_ylabel("step (mV)")
    axes[1].axhline(0.47, color="k", lw=0.6, ls="--")
    axes[0].legend(fontsize=8)
    axes[0].set_title("cmp_trim, extracted comparator and trim", fontsize=9)
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def memory_curves(spec):
    curves = {}
    for corner in CORNERS:
        log = corner_folder(spec, "cmp_memory", corner) / "run.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        found = model_bench.memory_thresholds(log.read_text())
        curves[corner] = sorted(found.items())
    return curves


def plot_memory(curves, path):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, points in curves.items():
        v = [p[0] for p in points]
        th = [p[1] * 1e3 - points[len(points) // 2][1] * 1e3 for p in points]
        ax.plot(v, th, marker="o", lw=1, label=corner)
    ax.set_xlabel("previous input, V(INP) - VREF (V)")
    ax.set_ylabel("threshold less that after +30 mV (mV)")
    ax.axhspan(-0.2, 0.2, color="0.9")
    ax.set_title("cmp_memory, extracted comparator: threshold after a previous decision", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def main():
    if len(sys.argv) != 3:
        raise PlotError("usage: plots.py SPEC_FOLDER OUT_FOLDER")
    spec, out = Path(sys.argv[1]), Path(sys.argv[2])
    draws = model_draws(spec)
    corner, record = worst_draw(draws)
    plot_linearity(corner, record, out / "model_dnl_inl.png")
    plot_spectrum(corner, record, out / "model_spectrum.png")
    plot_trim(trim_curves(spec), out / "trim_curve.png")
    plot_memory(memory_curves(spec), out / "cmp_memory.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, run_model.MeasureError, cmp_trim.MeasureError, model_bench.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
