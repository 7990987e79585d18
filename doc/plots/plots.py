import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
for path in (ROOT, ROOT / "doc"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import datasheet  # noqa: E402
from benches import loop, measure, spice  # noqa: E402
from model import noise  # noqa: E402

HERE = Path(__file__).resolve().parent
DPI = 100
CORNERS = ("tt", "ss", "ff")
TARGET_MHZ = (500, 600)
NOISE_LABELS = {"total": "all sources", **datasheet.NOISE_NAMES}


class PlotError(ValueError):
    pass


# INPUTS
def corner_folder(run, bench, corner):
    """A bench's corner folder in a whole run (RUN/txpll/spec) or in one signoff sim (RUN/spec)."""
    for base in (run / "txpll" / "spec", run / "spec"):
        folder = base / bench / corner
        if folder.is_dir():
            return folder
    raise PlotError(f"no {bench} run at {corner} in {run}")


def read_numbers(path, first):
    """Columns of a CSV table of numbers whose first column is named first."""
    if not path.is_file():
        raise PlotError(f"no {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or not rows[0] or rows[0][0] != first or len(rows) < 3:
        raise PlotError(f"{path}: no {first} column or fewer than two rows")
    names = rows[0]
    try:
        data = np.array([[float(cell) for cell in row] for row in rows[1:] if row])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: NaN or infinity")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_curves(path):
    """{band: (vctrl, f_mhz)} of a ring_curves.csv, each band in rising vctrl."""
    table = read_numbers(path, "band")
    if set(table) != {"band", "vctrl", "f_mhz"}:
        raise PlotError(f"{path}: columns {sorted(table)}")
    curves = {}
    for band in sorted(set(table["band"].astype(int))):
        pick = table["band"] == band
        order = np.argsort(table["vctrl"][pick])
        vctrl, freq = table["vctrl"][pick][order], table["f_mhz"][pick][order]
        if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0) or np.any(freq <= 0):
            raise PlotError(f"{path}: band {band} has fewer than two distinct points")
        curves[int(band)] = (vctrl, freq)
    return curves


def read_phase_noise(path):
    table = read_numbers(path, "frequency_hz")
    if "total" not in table or np.any(np.diff(table["frequency_hz"]) <= 0):
        raise PlotError(f"{path}: no total column, or frequencies that do not rise")
    return table


def series(figures, prefix):
    """Phase errors (s) printed as PREFIXNNN_ps from 001 without a gap."""
    width = len(prefix)
    numbered = sorted((int(name[width:width + 3]), value) for name, value in figures.items()
                      if name.startswith(prefix) and name.endswith("_ps") and name[width:width + 3].isdigit())
    if not numbered or [index for index, _ in numbered] != list(range(1, len(numbered) + 1)):
        raise PlotError(f"the loop bench printed no unbroken {prefix} series")
    return np.array([value for _, value in numbered]) * 1e-12


def model_errors(figures):
    """The model's phase error at each reference edge of the transistor leg (s)."""
    return series(figures, "model_perr_")


def note(figure, text):
    figure.text(0.005, 0.005, text, fontsize=6, color="0.3", va="bottom")


def source(run, bench, corners):
    """The netlists a bench read in the run, from its cells.spice."""
    for base in (run / "txpll", run):
        if (base / "spec" / bench).is_dir():
            return datasheet.run_source(base, bench, corners)
    raise PlotError(f"no {bench} run in {run}")


# PLOTS
def tuning_curves(run, label, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.4), sharey=True)
    colours = plt.get_cmap("viridis")
    for axis, corner in zip(axes, CORNERS):
        curves = read_curves(corner_folder(run, "ring", corner) / "ring_curves.csv")
        last = max(curves)
        for band, (vctrl, freq) in curves.items():
            axis.plot(vctrl, freq, color=colours(band / last), lw=0.8)
        axis.axhspan(*TARGET_MHZ, color="0.88", zorder=0)
        axis.set_title(f"{corner}, bands 0 (bottom) to {last}", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    note(figure, f"{label}; ring bench, {source(run, 'ring', CORNERS)}; grey: 500 to 600 MHz")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def lock_transient(run, label, out):
    """The loop bench at tt: the settling run, and the transistor leg against the model."""
    folder = corner_folder(run, "loop", "tt")
    log = folder / "command.log"
    figures = datasheet.read_figures(log)
    settling = series(figures, "settle_perr_")
    leg = series(figures, "tr_perr_")
    predicted = model_errors(figures)
    if predicted.size != leg.size:
        raise PlotError(f"{predicted.size} model errors for {leg.size} transistor cycles")
    waves = spice.load_table(folder / "transistor" / "leg" / "leg.txt")
    release = datasheet.need(figures, "tr_release_ns", log) * 1e-9
    modulus = int(datasheet.need(figures, "n", log))

    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(11, 3.6))
    left.axhspan(-loop.LOCK_PS, loop.LOCK_PS, color="0.88", zorder=0)
    left.plot(np.arange(1, settling.size + 1), settling * 1e12, ".", ms=3)
    left.set_title("Settling run: transistor PFD, pump, filter\naround the fitted stand-in ring", fontsize=8)
    left.set_xlabel("reference cycle")
    left.set_ylabel("phase error at the PFD (ps)")
    middle.plot((waves["time"] - release) * 1e9, waves["vctrl"] * 1e3, lw=0.6)
    middle.set_title("Transistor leg: vctrl", fontsize=8)
    middle.set_xlabel("time after the PFD's release (ns)")
    middle.set_ylabel("vctrl (mV)")
    right.axhspan(-loop.LOCK_PS, loop.LOCK_PS, color="0.88", zorder=0)
    cycles = np.arange(1, leg.size + 1)
    right.plot(cycles, leg * 1e12, ".", ms=4, label="transistors")
    right.plot(cycles, predicted * 1e12, lw=0.8, label="model")
    right.set_title(f"Transistor leg: whole loop, band {int(datasheet.need(figures, 'band', log))}", fontsize=8)
    right.set_xlabel("reference cycle after release")
    right.legend(fontsize=7)
    for axis in (left, middle, right):
        axis.grid(True, lw=0.3)
    figure.suptitle(f"Loop bench at tt, N = {modulus}, {loop.PHASE_STEP * 1e9:g} ns step at the PFD's release",
                    fontsize=9)
    note(figure, f"{label}; loop bench at tt, {source(run, 'loop', ('tt',))}; grey: lock window")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def bias_breakdown(figures, parts_shown=6):
    """The bias lines' jitter by part of the vco (adding in power) and by line alone."""
    parts = {name[len("rj_part_"):-len("_ps")]: value for name, value in figures.items()
             if name.startswith("rj_part_") and name.endswith("_ps")}
    lines = {name[len("rj_line_"):-len("_ps")]: value for name, value in figures.items()
             if name.startswith("rj_line_") and name.endswith("_ps")}
    if not parts or not lines:
        raise PlotError("the model bench printed no jitter by part or by line")
    text = ["bias lines by part (ps):"]
    for name, value in sorted(parts.items(), key=lambda item: -item[1])[:parts_shown]:
        text.append(f"  {name.replace('_', ' '):<14}{value:6.1f}")
    text.append("each line alone (ps):")
    for name, value in sorted(lines.items(), key=lambda item: -item[1]):
        text.append(f"  {name:<14}{value:6.1f}")
    return "\n".join(text)


def phase_noise(run, label, out):
    folder = corner_folder(run, "model", "tt")
    table = read_phase_noise(folder / "phase_noise.csv")
    figures = datasheet.read_figures(folder / "command.log")
    frequency = table["frequency_hz"]

    figure, axis = plt.subplots(figsize=(8.5, 5.6))
    axis.axvspan(*noise.JITTER_BAND, color="0.93", zorder=0)
    for name, level in table.items():
        if name == "frequency_hz":
            continue
        share = "rj_ps" if name == "total" else f"rj_{name}_ps"
        picoseconds = datasheet.need(figures, share, folder / "command.log")
        style = {"color": "k", "lw": 1.6} if name == "total" else {"lw": 0.9}
        axis.semilogx(frequency, level, label=f"{NOISE_LABELS.get(name, name)}, {picoseconds:.2f} ps",
                      **style)
    carrier = int(datasheet.need(figures, "rj_n", folder)) * loop.FREF / 1e6
    axis.set_ylim(max(axis.get_ylim()[0], -180), None)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel(f"phase noise at {carrier:g} MHz (dBc/Hz)")
    axis.set_title("Phase noise by source, model estimate at tt (grey: 10 kHz to 25 MHz)", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, title="source, random jitter", title_fontsize=7,
                loc="upper left", bbox_to_anchor=(1.01, 1))
    axis.text(1.02, 0.02, bias_breakdown(figures), transform=axis.transAxes, fontsize=6,
              va="bottom", ha="left", family="monospace")
    note(figure, f"{label}; model bench, fitted to {source(run, 'model', ('tt',))}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


PLOTS = {"tuning": (tuning_curves, "tuning_curves.png"),
         "lock": (lock_transient, "lock_transient.png"),
         "noise": (phase_noise, "phase_noise.png")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from a signoff run.")
    parser.add_argument("run", nargs="?", default="build/signoff",
                        help="a whole signoff run, or one signoff sim folder")
    parser.add_argument("--label", required=True, help="the run's name, printed in each plot")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=sorted(PLOTS))
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("the label is empty")
    for name in args.only:
        draw, file = PLOTS[name]
        path = Path(args.out) / file
        try:
            draw(Path(args.run), args.label.strip(), path)
        except (PlotError, datasheet.DatasheetError, spice.SimulationError,
                measure.MeasureError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path} ({math.ceil(path.stat().st_size / 1024)} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
