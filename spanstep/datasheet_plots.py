# ==============================================================================
# datasheet_plots.py   datasheet figures from a whole sign-off run
# ==============================================================================
"""Draw the datasheet's plots into a folder from the spec folder of one whole
signoff run of signoff/spanstep.toml."""
import argparse
import io
import sys
import textwrap
from pathlib import Path
from typing import NamedTuple

import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

from spanstep import measure, post, transition_plot

# signoff names a run folder after its corner, and after the parameter and
# value where a row sets one. The corners' own bond wire is 1 nH.
CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BOND_WIRES  = {"": "1 nH", "_lbond_5e-10": "0.5 nH", "_lbond_2e-09": "2 nH"}
COMPRESSION = "_vddh_3.0"

# the compression bench's post line in signoff/spanstep.toml
PERIODS_PER_STEP = 24
SETTLE_PERIODS   = 12

RETURN_LOSS_LIMIT_DB = 10.0
P1DB_LIMIT_DBM       = 10.0
PHASE_GOAL_DEG       = 5.0
HIGHLIGHTED          = 3

# vsrc is the EMF behind 50 ohm, so a lossless matched path gives half of it
TRANSDUCER_DB = 20.0 * np.log10(2.0)

RUN     = "signoff run signoff/spanstep.toml"
SIZE_IN = (9.0, 5.5)
DPI     = 100
PALETTE = 128
COLOURS = ["tab:red", "tab:blue", "tab:green", "tab:purple", "tab:orange"]


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def run_folder(runs, bench, name):
    folder = Path(runs) / bench / name
    if not folder.is_dir():
        raise ValueError(f"missing run folder {folder}")
    return folder


def core_netlist(folders):
    """'extracted core' or 'schematic core', from the cells.spice of each run."""
    kinds = set()
    for folder in folders:
        path = Path(folder) / "cells.spice"
        if not path.is_file():
            raise ValueError(f"missing file {path}")
        lines = [line.strip().lower() for line in path.read_text(encoding="utf-8").splitlines()]
        if not any(line.startswith(".subckt spanstep_core ") for line in lines):
            raise ValueError(f"{path}: no spanstep_core subcircuit")
        extracted = any(line.startswith("* spanstep_core, extracted") for line in lines)
        kinds.add("extracted core" if extracted else "schematic core")
    if len(kinds) != 1:
        raise ValueError(f"the runs mix the {' and the '.join(sorted(kinds))}")
    return kinds.pop()


def worst(values, count, lowest=True):
    """Keys of the count worst values, worst first."""
    return sorted(values, key=values.get, reverse=not lowest)[:count]


# ------------------------------------------------------------------------------
# S-parameter runs
# ------------------------------------------------------------------------------
class SparamRun(NamedTuple):
    label: str
    folder: Path
    frequency: np.ndarray
    s: np.ndarray


def sparam_run(runs, corner, suffix=""):
    folder = run_folder(runs, "sparam", corner + suffix)
    frequency, s = post.read_sparam(folder)
    return SparamRun(f"{corner}, {BOND_WIRES[suffix]}", folder, frequency, s)


def sparam_runs(runs):
    return [sparam_run(runs, corner, suffix) for corner in CORNERS for suffix in BOND_WIRES]


def band_error_db(s, step_db=measure.STEP_DB):
    """Error of each code at the frequency where its magnitude is largest."""
    error = measure.attenuation_error_db(s, step_db)
    where = np.argmax(np.abs(error), axis=1)
    return error[np.arange(error.shape[0]), where]


def error_window_db(codes, step_db=measure.STEP_DB):
    return measure.ERROR_LIMIT_DB + measure.ERROR_LIMIT_FRACTION * step_db * np.asarray(codes)


def worst_return_loss_db(s):
    """Least input and output return loss over the codes at each frequency."""
    with np.errstate(divide="ignore"):
        loss = -20.0 * np.log10(np.abs(s))
    return np.min(loss[:, :, 0, 0], axis=0), np.min(loss[:, :, 1, 1], axis=0)


# ------------------------------------------------------------------------------
# Compression and transition runs
# ------------------------------------------------------------------------------
class Sweep(NamedTuple):
    pin_dbm: np.ndarray
    gain_db: np.ndarray
    point: measure.CompressionPoint


def compression_sweeps(folder, periods_per_step=PERIODS_PER_STEP, settle_periods=SETTLE_PERIODS,
                       carrier_hz=measure.CARRIER_HZ):
    sweeps = {}
    for state in ("ref", "max"):
        columns = post.read_compression(folder, state)
        pin, gain = measure.compression_sweep(
            columns["time"], columns["vsrc"], columns["vout"], carrier_hz, periods_per_step, settle_periods
        )
        sweeps[state] = Sweep(pin, gain, measure.p1db(pin, gain))
    return sweeps


class TransitionPeriods(NamedTuple):
    settled: list
    windows: list
    levels_db: dict
    dip_db: float
    dip_time: float


def transition_periods(folder, carrier_hz=measure.CARRIER_HZ):
    """Insertion loss of every period of the settled and dip windows, the
    settled loss of each code, and the worst dip with its period centre."""
    columns, settled, dips = post.read_transition(folder)
    time, vsrc, vout = columns["time"], columns["vsrc"], columns["vout"]
    figures = measure.transition_figures(time, vsrc, vout, settled, dips, carrier_hz)
    gains = measure.settled_gains(time, vsrc, vout, settled, carrier_hz)

    def losses(start, stop):
        centres, gain = measure.period_gain_db(time, vsrc, vout, carrier_hz, start, stop)
        return centres, -gain - TRANSDUCER_DB

    return TransitionPeriods(
        [losses(start, stop) for _, start, stop in settled],
        [losses(start, stop) for _, _, start, stop in dips],
        {code: -gain - TRANSDUCER_DB for code, gain in gains.items()},
        figures["glitch_dip_db"],
        1e-9 * figures["glitch_time_ns"],
    )


# ------------------------------------------------------------------------------
# Figure frame
# ------------------------------------------------------------------------------
def new_figure(columns=1, rows=1, **options):
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(rows, columns, **options)


def finish(figure, output, title, note):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(note, 150)), fontsize=7, ha="left", va="bottom")
    figure.tight_layout(rect=(0.0, 0.04, 1.0, 1.0))

    # a palette image is a third of the size of the full-colour one
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)
    image.save(output, format="png", optimize=True)


def style(axes):
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=8)


def folder_names(runs, folders):
    return ", ".join(str(Path(folder).relative_to(runs)) for folder in folders)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def attenuation_plot(runs, output, run=RUN):
    data = sparam_run(runs, "tt")
    netlist = core_netlist([data.folder])
    attenuation = measure.attenuation_db(data.s)
    figure, axes = new_figure()
    # viridis without its palest tenth, which fades into the background
    colours = matplotlib.colors.ListedColormap(
        matplotlib.colormaps["viridis"](np.linspace(0.0, 0.9, attenuation.shape[0]))
    )
    for code, values in enumerate(attenuation):
        axes.plot(1e-9 * data.frequency, values, color=colours(code), linewidth=1.0)
    bar = figure.colorbar(matplotlib.cm.ScalarMappable(
        norm=matplotlib.colors.Normalize(-0.5, attenuation.shape[0] - 0.5), cmap=colours), ax=axes)
    bar.set_label("code (0.25 dB per step)", fontsize=8)
    bar.ax.tick_params(labelsize=8)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("attenuation, -20 log10 |S21| (dB)", fontsize=9)
    axes.set_xlim(1e-9 * data.frequency[0], 1e-9 * data.frequency[-1])
    style(axes)
    finish(figure, output, "Attenuation of every state, tt, 1 nH bond wires",
           f"{run}, {netlist}, sparam bench ({folder_names(runs, [data.folder])}).")


def error_plot(runs, output, run=RUN):
    data = sparam_runs(runs)
    netlist = core_netlist([item.folder for item in data])
    margins = {item.label: measure.error_margin_db(item.s) for item in data}
    highlighted = worst(margins, HIGHLIGHTED)
    codes = np.arange(data[0].s.shape[0])
    window = error_window_db(codes)

    figure, axes = new_figure()
    axes.plot(codes, window, color="black", linestyle="--", linewidth=1.0,
              label="limit, +/-(0.2 dB + 5% of setting)")
    axes.plot(codes, -window, color="black", linestyle="--", linewidth=1.0)
    others = [item for item in data if item.label not in highlighted]
    for number, item in enumerate(others):
        axes.plot(codes, band_error_db(item.s), color="0.65", linewidth=0.8,
                  label="other corners and bond wires" if number == 0 else None)
    for label, colour in zip(highlighted, COLOURS):
        item = next(item for item in data if item.label == label)
        axes.plot(codes, band_error_db(item.s), color=colour, marker="o", markersize=3, linewidth=1.2,
                  label=f"{label}, margin {margins[label]:+.3f} dB")
    axes.set_xlabel("code (setting = 0.25 dB x code)", fontsize=9)
    axes.set_ylabel("attenuation error, largest over 2.4 to 2.5 GHz (dB)", fontsize=9)
    axes.set_xlim(-0.5, codes[-1] + 0.5)
    axes.legend(fontsize=8, loc="upper left")
    style(axes)
    finish(figure, output, "Attenuation error against setting, every corner and bond wire",
           f"{run}, {netlist}, sparam bench at {len(CORNERS)} corners with 0.5, 1 and 2 nH "
           f"(sparam/CORNER and sparam/CORNER_lbond_VALUE; mismatch samples not shown). Each point is the "
           f"error of largest magnitude over the {data[0].frequency.size} frequencies, with its sign.")


def return_loss_plot(runs, output, run=RUN):
    data = sparam_runs(runs)
    netlist = core_netlist([item.folder for item in data])
    losses = {item.label: worst_return_loss_db(item.s) for item in data}

    figure, axes_pair = new_figure(columns=2, sharey=True)
    for port, (axes, name) in enumerate(zip(axes_pair, ["Input", "Output"])):
        least = {label: float(np.min(values[port])) for label, values in losses.items()}
        highlighted = worst(least, HIGHLIGHTED)
        first = True
        for item in data:
            if item.label in highlighted:
                continue
            axes.plot(1e-9 * item.frequency, losses[item.label][port], color="0.65", linewidth=0.8,
                      label="other corners and bond wires" if first else None)
            first = False
        for label, colour in zip(highlighted, COLOURS):
            item = next(item for item in data if item.label == label)
            axes.plot(1e-9 * item.frequency, losses[label][port], color=colour, linewidth=1.2,
                      label=f"{label}, least {least[label]:.2f} dB")
        axes.axhline(RETURN_LOSS_LIMIT_DB, color="black", linestyle="--", linewidth=1.0,
                     label=f"limit, {RETURN_LOSS_LIMIT_DB:g} dB")
        axes.set_title(f"{name} return loss, least of the 32 states", fontsize=9)
        axes.set_xlabel("frequency (GHz)", fontsize=9)
        axes.legend(fontsize=7, loc="upper left")
        style(axes)
    # room above the data for the legends
    highest = max(float(np.max(values)) for pair in losses.values() for values in pair)
    lowest = min(float(np.min(values)) for pair in losses.values() for values in pair)
    axes_pair[0].set_ylim(min(lowest, RETURN_LOSS_LIMIT_DB) - 2.0, highest + 5.0)
    axes_pair[0].set_ylabel("return loss (dB)", fontsize=9)
    finish(figure, output, "Return loss, every corner and bond wire",
           f"{run}, {netlist}, sparam bench at {len(CORNERS)} corners with 0.5, 1 and 2 nH "
           f"(sparam/CORNER and sparam/CORNER_lbond_VALUE).")


def phase_plot(runs, output, run=RUN):
    data = sparam_run(runs, "tt")
    netlist = core_netlist([data.folder])
    phase = measure.insertion_phase_deg(data.frequency, data.s)
    spread = measure.phase_spread_deg(data.frequency, data.s)
    codes = np.arange(phase.size)

    figure, axes = new_figure()
    axes.plot(codes, phase, color="tab:blue", marker="o", markersize=4, linewidth=1.0,
              label="insertion phase against code 0")
    for value in (np.max(phase), np.min(phase)):
        axes.axhline(value, color="tab:red", linestyle=":", linewidth=1.0)
    axes.annotate("", xy=(codes[-1] + 1.2, np.max(phase)), xytext=(codes[-1] + 1.2, np.min(phase)),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    axes.text(codes[-1] + 0.9, 0.5 * (np.max(phase) + np.min(phase)),
              f"spread {spread:.2f} deg\n(stretch goal under {PHASE_GOAL_DEG:g} deg)",
              color="tab:red", fontsize=8, ha="right", va="center")
    axes.set_xlim(-0.5, codes[-1] + 2.0)
    axes.set_xlabel("code", fontsize=9)
    axes.set_ylabel("phase of S21 less that of code 0 (deg)", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    style(axes)
    finish(figure, output, f"Insertion phase at {measure.REFERENCE_HZ * 1e-9:g} GHz, tt, 1 nH bond wires",
           f"{run}, {netlist}, sparam bench ({folder_names(runs, [data.folder])}).")


def transition_plot_of_worst(runs, output, run=RUN, carrier_hz=measure.CARRIER_HZ):
    folders = {corner: run_folder(runs, "transition", corner) for corner in CORNERS}
    dips = {corner: post.transition(folder, carrier_hz)["glitch_dip_db"] for corner, folder in folders.items()}
    (corner,) = worst(dips, 1, lowest=False)
    netlist = core_netlist([folders[corner]])
    data = transition_periods(folders[corner], carrier_hz)
    (lesser_code,) = worst(data.levels_db, 1)
    lesser = data.levels_db[lesser_code]
    limit = lesser - transition_plot.LIMIT_DB
    start = min(centres[0] for centres, _ in data.windows)
    stop = max(centres[-1] for centres, _ in data.windows)

    figure, (upper, lower) = new_figure(rows=2, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for axes, offset in ((upper, 0.0), (lower, lesser)):
        axes.axvspan(1e6 * start, 1e6 * stop, color="0.93", zorder=0)
        for number, (centres, loss) in enumerate(data.windows):
            axes.plot(1e6 * centres, loss - offset, ".", color="tab:blue", markersize=2,
                      label="each carrier period of the 1 us window" if number == 0 else None)
        for number, (centres, loss) in enumerate(data.settled):
            axes.plot(1e6 * centres, loss - offset, ".", color="0.4", markersize=2,
                      label="settled windows" if number == 0 else None)
        for (code, level), colour in zip(sorted(data.levels_db.items()), ["tab:green", "tab:purple"]):
            axes.axhline(level - offset, color=colour, linewidth=0.8,
                         label=f"settled, code {code}: {level:.3f} dB")
        axes.axhline(limit - offset, color="tab:red", linestyle="--", linewidth=1.0,
                     label=f"limit, {transition_plot.LIMIT_DB:g} dB below code {lesser_code}")
        style(axes)
    lower.plot(1e6 * data.dip_time, -data.dip_db, "x", color="tab:red", markersize=8,
               label=f"worst period, {data.dip_db:.4f} dB below code {lesser_code}")
    lower.set_ylim(-1.5 * transition_plot.LIMIT_DB, max(data.levels_db.values()) - lesser + transition_plot.LIMIT_DB)
    upper.set_ylabel("insertion loss (dB)", fontsize=9)
    lower.set_ylabel(f"loss less code {lesser_code} (dB),\nclipped", fontsize=9)
    lower.set_xlabel("time (us), one point per 2.45 GHz period", fontsize=9)
    handles, labels = upper.get_legend_handles_labels()
    extra_handles, extra_labels = lower.get_legend_handles_labels()
    upper.legend(handles + extra_handles[-1:], labels + extra_labels[-1:], fontsize=7, loc="upper right")
    finish(figure, output, f"Change from 3.75 to 4.00 dB through the sequencer at {corner}, the worst corner",
           f"{run}, {netlist}, transition bench ({folder_names(runs, [folders[corner]])}). Worst dip per "
           "corner: " + ", ".join(f"{name} {value:.4f} dB" for name, value in dips.items()) + ".")


def compression_plot(runs, output, run=RUN, periods_per_step=PERIODS_PER_STEP, settle_periods=SETTLE_PERIODS,
                     carrier_hz=measure.CARRIER_HZ):
    folders = {corner: run_folder(runs, "compression", corner + COMPRESSION) for corner in CORNERS}
    netlist = core_netlist(folders.values())
    sweeps = {
        corner: compression_sweeps(folder, periods_per_step, settle_periods, carrier_hz)
        for corner, folder in folders.items()
    }

    figure, axes_pair = new_figure(columns=2, sharey=True)
    for axes, state, name in zip(axes_pair, ["ref", "max"], ["Reference state, code 0", "Maximum state, code 31"]):
        top = 0.0
        for (corner, sweep), colour in zip(sweeps.items(), COLOURS):
            curve = sweep[state]
            change = curve.gain_db - curve.gain_db[0]
            point = curve.point
            if point.lower_bound:
                label = f"{corner} ({curve.gain_db[0]:.2f} dB): above {point.pin_dbm:+.1f} dBm, lower bound"
            else:
                label = f"{corner} ({curve.gain_db[0]:.2f} dB): P1dB {point.pin_dbm:+.1f} dBm"
            axes.plot(curve.pin_dbm, change, color=colour, marker="o", markersize=3, linewidth=1.0, label=label)
            if point.lower_bound:
                axes.plot(curve.pin_dbm[-1], change[-1], ">", color=colour, markersize=8)
            else:
                axes.plot(point.pin_dbm, -1.0, "x", color=colour, markersize=8)
            top = max(top, curve.pin_dbm[-1])
        axes.axhline(-1.0, color="0.3", linestyle=":", linewidth=1.0, label="1 dB compression")
        axes.axvline(P1DB_LIMIT_DBM, color="black", linestyle="--", linewidth=1.0,
                     label=f"limit, P1dB at least {P1DB_LIMIT_DBM:+g} dBm")
        axes.set_title(name, fontsize=9)
        axes.set_xlabel("available input power at 2.45 GHz (dBm)", fontsize=9)
        axes.set_ylim(-1.6, 0.15)
        axes.legend(fontsize=7, loc="lower left")
        style(axes)
    axes_pair[0].set_ylabel("gain less its small-signal value (dB)", fontsize=9)
    finish(figure, output, "Gain against input power, vddh 3.0 V, every corner",
           f"{run}, {netlist}, compression bench (compression/CORNER{COMPRESSION}). Small-signal gain in "
           f"parentheses. A triangle marks the top of the sweep where the gain never fell by 1 dB, so the "
           f"P1dB printed there is a lower bound.")


PLOTS = {
    "attenuation.png": attenuation_plot,
    "error.png": error_plot,
    "return_loss.png": return_loss_plot,
    "phase.png": phase_plot,
    "transition.png": transition_plot_of_worst,
    "compression.png": compression_plot,
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spanstep.datasheet_plots", description=__doc__)
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--runs", required=True, help="spec folder of a whole signoff run")
    parser.add_argument("--run", default=RUN, help="run named on every plot")
    parser.add_argument("--periods-per-step", type=int, default=PERIODS_PER_STEP,
                        help="carrier periods per power step of the compression bench")
    parser.add_argument("--settle-periods", type=int, default=SETTLE_PERIODS,
                        help="periods skipped at the start of each power step")
    arguments = parser.parse_args(argv)

    if not Path(arguments.runs).is_dir():
        print(f"datasheet_plots: error: missing run folder {arguments.runs}", file=sys.stderr)
        return 1
    if not Path(arguments.output).is_dir():
        print(f"datasheet_plots: error: missing output folder {arguments.output}", file=sys.stderr)
        return 1

    # Every plot is tried, so one pass reports every missing or garbled file.
    # The old PNG goes first, so a plot that fails leaves none behind.
    failures = 0
    for name, draw in PLOTS.items():
        output = Path(arguments.output) / name
        options = {}
        if draw is compression_plot:
            options = {"periods_per_step": arguments.periods_per_step, "settle_periods": arguments.settle_periods}
        output.unlink(missing_ok=True)
        try:
            draw(arguments.runs, output, arguments.run, **options)
        except (ValueError, OSError) as error:
            print(f"datasheet_plots: {name}: error: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
