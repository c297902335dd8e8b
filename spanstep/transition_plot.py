# ==============================================================================
# transition_plot.py   period-by-period plot of a transition bench run
# ==============================================================================
"""Plot the attenuation of every carrier period and the chain level around the
first sequencer step of one or more runs of the transition bench, each read
from the transition.txt and segments.txt that the run wrote."""
import argparse
import sys
import textwrap

import numpy as np

from spanstep import measure, post

LIMIT_DB = 0.1
TARGET_DB = 0.05


def run_periods(folder, start, stop, carrier_hz=measure.CARRIER_HZ):
    """Period centres, attenuation above the lesser settled state in dB, and
    the chain level against its first period in mV, over start to stop."""
    columns, settled, _ = post.read_transition(folder, chain=True)
    time, vsrc, vout = columns["time"], columns["vsrc"], columns["vout"]
    lesser_gain = max(measure.settled_gains(time, vsrc, vout, settled, carrier_hz).values())
    centres, gain = measure.period_gain_db(time, vsrc, vout, carrier_hz, start, stop)
    period = 1.0 / carrier_hz
    chain = np.array([
        measure.period_mean(time, columns["vchain"], carrier_hz, centre - 0.5 * period) for centre in centres
    ])
    return centres, lesser_gain - gain, 1e3 * (chain - chain[0])


def plot(runs, output, start, stop, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7.0, 5.0), dpi=100)
    for (label, folder), style in zip(runs, ["o-", "s-", "^-", "v-"]):
        centres, attenuation, chain = run_periods(folder, start, stop)
        worst = float(np.min(attenuation))
        upper.plot(1e9 * centres, attenuation, style, markersize=3, linewidth=1,
                   label=f"{label}: dip {max(-worst, 0.0):.3f} dB")
        lower.plot(1e9 * centres, chain, style, markersize=3, linewidth=1, label=label)
    upper.axhline(-LIMIT_DB, color="red", linewidth=1, linestyle="--", label="limit, -0.1 dB")
    upper.axhline(-TARGET_DB, color="orange", linewidth=1, linestyle=":", label="target, -0.05 dB")
    upper.set_ylim(-0.15, 0.15)
    upper.set_ylabel("attenuation less the lesser\nsettled state (dB), clipped")
    upper.legend(fontsize=7, loc="lower right")
    upper.grid(True, linewidth=0.3)
    lower.set_ylabel("chain level (mV)")
    lower.set_xlabel("time (ns), one point per 2.45 GHz period")
    lower.legend(fontsize=7, loc="lower left")
    lower.grid(True, linewidth=0.3)
    figure.suptitle("\n".join(textwrap.wrap(title, 100)), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    pyplot.close(figure)


def run_argument(text):
    label, equals, folder = text.partition("=")
    if not equals or not label or not folder:
        raise argparse.ArgumentTypeError(f"expected LABEL=FOLDER, got {text!r}")
    return label, folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spanstep.transition_plot", description=__doc__)
    parser.add_argument("runs", nargs="+", type=run_argument, help="LABEL=FOLDER of a transition run")
    parser.add_argument("--output", required=True, help="PNG file")
    parser.add_argument("--start", type=float, default=6.045e-6, help="first period start in s")
    parser.add_argument("--stop", type=float, default=6.075e-6, help="end of the last period in s")
    parser.add_argument("--title", default="transition bench", help="title naming the runs")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.runs, arguments.output, arguments.start, arguments.stop, arguments.title)
    except (ValueError, OSError) as error:
        print(f"transition_plot: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
