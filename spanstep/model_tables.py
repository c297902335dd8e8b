# ==============================================================================
# model_tables.py   noise figure and phase of every state by corner
# ==============================================================================
import argparse
import subprocess
import sys
import textwrap
from pathlib import Path
from typing import NamedTuple

import numpy as np

from spanstep import measure, model, model_bench, notes

TYPICAL = "tt"
AGREEMENT_FIGURES = ("model_error_worst_db", "model_worst_code", "transistor_error_worst_db",
                     "transistor_worst_code", "agreement_db", "state_difference_db")


class CornerRun(NamedTuple):
    corner: str
    lbond: float
    frequency: np.ndarray
    s: np.ndarray
    figures: dict = {}


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def corner_run(folder):
    """Model S-parameters of every state over the band, and the bench's figures, from a model bench run."""
    run = model_bench.run_model(folder)
    figures = notes.read_figures(Path(folder) / "command.log")
    missing = [name for name in AGREEMENT_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{folder}: the bench printed no {', '.join(missing)}")
    return CornerRun(run.corner, run.lbond, run.core.switches.frequency, model.state_s(run.core, run.lbond), figures)


def source_commit():
    """Commit of the working tree, marked where tracked files differ from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise ValueError(f"cannot read the commit: {error}") from None
    return f"{commit} with uncommitted changes" if changed else commit


def write_touchstone(folder, run):
    """One two-port Touchstone file per state, named CORNER_state_NN.s2p."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for network in model.networks(run.frequency, run.s, name=f"{run.corner}_state"):
        network.write_touchstone(dir=str(folder))


# ------------------------------------------------------------------------------
# Worst over corners
# ------------------------------------------------------------------------------
def worst_by_state(runs, figure, magnitude=False):
    """Per state, the largest figure (or the signed figure of largest magnitude) over runs and band.

    Returns (value, corner, frequency) per state.
    """
    if not runs:
        raise ValueError("no model runs")
    rows = []
    for code in range(model.CODES):
        best = None
        for run in runs:
            values = figure(run.s)[code]
            index = int(np.argmax(np.abs(values) if magnitude else values))
            key = abs(values[index]) if magnitude else values[index]
            if best is None or key > best[0]:
                best = (key, float(values[index]), run.corner, float(run.frequency[index]))
        rows.append(best[1:])
    return rows


def at_centre(run, figure):
    point = int(np.argmin(np.abs(run.frequency - measure.CARRIER_HZ)))
    if not np.isclose(run.frequency[point], measure.CARRIER_HZ, rtol=1e-9, atol=0.0):
        raise ValueError(f"run at {run.corner} holds no point at {measure.CARRIER_HZ:g} Hz")
    return figure(run.s)[:, point]


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=78)


def table(runs, commit):
    typical = [run for run in runs if run.corner == TYPICAL]
    if len(typical) != 1:
        raise ValueError(f"{len(typical)} runs at {TYPICAL}, 1 expected")
    typical = typical[0]
    lbonds = sorted({run.lbond for run in runs})
    if len(lbonds) != 1:
        raise ValueError(f"the runs differ in bond wire: {lbonds}")
    corners = [run.corner for run in runs]
    corner_list = ", ".join(corners[:-1]) + f" and {corners[-1]}" if len(corners) > 1 else corners[0]

    agreement_rows = [
        [run.corner,
         f"{run.figures['model_error_worst_db']:+.3f} (state {run.figures['model_worst_code']:.0f})",
         f"{run.figures['transistor_error_worst_db']:+.3f} (state {run.figures['transistor_worst_code']:.0f})",
         f"{run.figures['agreement_db']:.3f}", f"{run.figures['state_difference_db']:.3f}"]
        for run in runs
    ]
    noise = worst_by_state(runs, model.noise_figure_db)
    noise_typical = at_centre(typical, model.noise_figure_db)
    noise_rows = [
        [str(code), f"{measure.STEP_DB * code:.2f}", f"{noise_typical[code]:.2f}", f"{value:.2f}",
         f"{corner}, {hz / 1e9:.2f} GHz"]
        for code, (value, corner, hz) in enumerate(noise)
    ]
    phase = worst_by_state(runs, model.phase_shift_deg, magnitude=True)
    phase_typical = at_centre(typical, model.phase_shift_deg)
    phase_rows = [
        [str(code), f"{measure.STEP_DB * code:.2f}", f"{phase_typical[code]:+.2f}", f"{value:+.2f}",
         f"{corner}, {hz / 1e9:.2f} GHz"]
        for code, (value, corner, hz) in enumerate(phase)
    ]
    reference = at_centre(typical, model.insertion_phase_deg)[0]

    sections = [
        ".. Generated by make model-tables from the cascade model (spanstep/model.py).\n"
        ".. Rerun the target to renew it.",
        "=====================\nspanstep model tables\n=====================",
        "1. Model\n========",
        paragraph(f"""The figures below come from the cascade model of the 32 states, made by
            make model-tables on commit {commit}. At each corner the model takes the switch
            n-ports and every resistor and MIM of the core from the block benches that the
            model bench simulated there, the capacitance of the extracted core, and its
            poly heads and drawn wiring at the corner's r+c file and temperature. It was
            run at {corner_list}, each with a bond wire of {lbonds[0] * 1e9:g} nH and its
            100 fF pad at both ports."""),
        "2. Agreement with the transistors\n=================================",
        paragraph("""The model bench holds the model against the whole macro with the extracted
            core at 2.45 GHz in the same run. The worst-state error of each, the difference
            of the two and the largest difference of any one state are given in the table
            below."""),
        notes.list_table(["Corner", "Model worst error (dB)", "Transistor worst error (dB)", "Agreement (dB)",
                          "Largest state difference (dB)"], agreement_rows).rstrip(),
        "3. Noise figure\n===============",
        paragraph("""The noise figure is that of the passive network at 290 K from a 50 ohm
            source, the inverse of its available gain. It is given in the table below for
            each state at 2.45 GHz at tt, and as the worst over the corners and 2.4 to
            2.5 GHz."""),
        notes.list_table(["State", "Setting (dB)", "tt, 2.45 GHz (dB)", "Worst (dB)", "Where"], noise_rows).rstrip(),
        "4. Insertion phase\n==================",
        paragraph(f"""The insertion phase of state 0 is {reference:+.2f} deg at tt and 2.45 GHz. The
            phase of every state relative to state 0 is given in the table below at
            2.45 GHz at tt, and as the value of largest magnitude over the corners and 2.4
            to 2.5 GHz."""),
        notes.list_table(["State", "Setting (dB)", "tt, 2.45 GHz (deg)", "Largest (deg)", "Where"],
                         phase_rows).rstrip(),
    ]
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m spanstep.model_tables",
        description="Write the model's noise-figure and insertion-phase tables and its Touchstone files.",
    )
    parser.add_argument("--doc", required=True, help="generated document to write")
    parser.add_argument("--touchstone", required=True, help="folder for the Touchstone files")
    parser.add_argument("runs", nargs="+", help="run folders of the model bench, one per corner")
    arguments = parser.parse_args(argv)

    try:
        runs = [corner_run(folder) for folder in arguments.runs]
        text = table(runs, source_commit())
        for run in runs:
            write_touchstone(arguments.touchstone, run)
    except (ValueError, OSError) as error:
        print(f"model tables: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.doc).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
