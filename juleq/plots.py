"""Datasheet plots"""

import argparse
import sys

import numpy as np

from . import bench, circuit, measure, ngspice


def finish(figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    bench.say(f"plots: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's passband and tuning plots.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/plots")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    setup = ngspice.from_corner(args.corner, args.folder)
    note = f"{args.corner}, extracted core, drawn by make plots"

    # passband at the trimmed codes and two Q codes below
    filt = circuit.Filter(setup, sweep=(750e6, 950e6, 801))
    result, _ = bench.trimmed(setup, filt)
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for qcode in (result.qcode - 4, result.qcode - 2, result.qcode):
        response = filt.respond(result.fcode, qcode)
        axes.plot(response.freq / 1e6, measure.db(response.out), label=f"qcode {qcode}")
    finish(figure, axes, "frequency (MHz)", "gain (dB)", f"Passband at fcode {result.fcode} ({note})",
           f"{args.out}/passband.png")

    # centre against frequency code at the tuning Q code
    tuning = circuit.Filter(setup, sweep=(650e6, 1050e6, 801))
    pairs = [(fcode, bench.TUNING_QCODE) for fcode in range(64)]
    for start in range(0, 64, 16):
        tuning.prefetch(pairs[start:start + 16])
    centres = np.array([measure.centre(tuning.cache[pair].freq, np.abs(tuning.cache[pair].out)) for pair in pairs])
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(range(64), centres / 1e6, ".-")
    axes.axhspan(825, 875, color="green", alpha=0.1, label="825 to 875 MHz")
    finish(figure, axes, "fcode", "centre (MHz)", f"Tuning at qcode {bench.TUNING_QCODE} ({note})",
           f"{args.out}/tuning.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
