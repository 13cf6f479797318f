"""Datasheet plots"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

from . import bench, circuit, codemap, measure, ngspice, trimming

SOURCE = "transistors with the extracted core"
PASSBAND_SWEEP = (750e6, 950e6, 801)
TUNING_SWEEP = (650e6, 1050e6, 801)
# 2 dB steps from 4 mV to 160 mV peak bracket the in-band input 1 dB point (about 40 mV) at every corner
FIRST_INPUT = 4e-3
INPUT_STEP_DB = 2.0
INPUT_STEPS = 17


def input_steps(first=FIRST_INPUT, step_db=INPUT_STEP_DB, count=INPUT_STEPS):
    if first <= 0 or step_db <= 0 or count < 2:
        raise ValueError("input steps need a positive first level and step, and at least two levels")
    return [first * 10 ** (step_db * index / 20) for index in range(count)]


# Workers

def corner_passband(corner, folder):
    """Trim at one corner as the passband bench does, then sweep the trimmed codes over the plot's span."""
    setup = ngspice.from_corner(corner, folder)
    with circuit.Filter(setup, span=circuit.SPAN, log=bench.say) as filt:
        result, _ = trimming.trimmed(setup, filt, "long")
    with circuit.Filter(setup, sweep=PASSBAND_SWEEP, log=bench.say) as filt:
        response = filt.respond(result.fcode, result.qcode)
    bench.say(f"plots: {corner} trimmed to fcode {result.fcode} qcode {result.qcode}")
    return {"corner": corner, "fcode": result.fcode, "qcode": result.qcode, "centre": result.centre,
            "bandwidth": result.bandwidth, "ripple": result.ripple, "freq": response.freq,
            "gain_db": measure.db(np.maximum(np.abs(response.out), 1e-30))}


def tuning_centres(corner, folder):
    setup = ngspice.from_corner(corner, folder)
    centres = []
    with circuit.Filter(setup, sweep=TUNING_SWEEP, span=circuit.SPAN, log=bench.say) as filt:
        for fcode in range(64):
            centres.append(trimming.filt_centre(filt, fcode, trimming.TUNING_QCODE))
    bench.say(f"plots: tuning at {corner} from {centres[0] / 1e6:.1f} to {centres[-1] / 1e6:.1f} MHz")
    return np.array(centres)


def compression_output(corner, folder, fcode, qcode, centre, amplitude):
    setup = ngspice.from_corner(corner, folder)
    output = bench.tones(setup, fcode, qcode, [(centre, amplitude)], "compression", bench.DWELL)[0, 0]
    bench.say(f"plots: input {amplitude * 1e3:.2f} mV peak gives output {output * 1e3:.2f} mV peak")
    return output


# Figures

def finish(figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    bench.say(f"plots: wrote {path}")


def draw_passband(pyplot, passbands, path):
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for found in passbands:
        axes.plot(found["freq"] / 1e6, found["gain_db"],
                  label=f"{found['corner']}: fcode {found['fcode']} qcode {found['qcode']}, "
                        f"{found['bandwidth'] / 1e6:.1f} MHz")
    peak = max(found["gain_db"].max() for found in passbands)
    axes.set_ylim(peak - 40, peak + 3)
    finish(figure, axes, "frequency (MHz)", "gain (dB)",
           f"Passband at the trimmed codes, every corner\n{SOURCE}, make plots", path)


def draw_tuning(pyplot, centres, corner, path):
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(range(len(centres)), centres / 1e6, ".-", label="centre")
    axes.axhspan(bench.CHANNEL[0] / 1e6, bench.CHANNEL[1] / 1e6, color="green", alpha=0.1,
                 label=f"{bench.CHANNEL[0] / 1e6:.0f} to {bench.CHANNEL[1] / 1e6:.0f} MHz")
    finish(figure, axes, "fcode", "centre (MHz)",
           f"Tuning at qcode {trimming.TUNING_QCODE}\n{SOURCE}, {corner}, make plots", path)


def draw_compression(pyplot, inputs, outputs, codes, corner, path):
    inputs, outputs = np.array(inputs), np.array(outputs)
    input_1db, output_1db = measure.compression_point(inputs, outputs)
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(inputs * 1e3, outputs * 1e3, "o-", markersize=3, label="output at the centre")
    axes.loglog(inputs * 1e3, inputs * outputs[0] / inputs[0] * 1e3, "--", color="0.5", label="small-signal gain")
    axes.plot(input_1db * 1e3, output_1db * 1e3, "s", color="tab:red", markersize=7,
              label=f"1 dB point: {input_1db * 1e3:.1f} mV in, {output_1db * 1e3:.1f} mV out")
    finish(figure, axes, "input, source EMF peak (mV)", "differential output peak (mV)",
           f"In-band compression at fcode {codes[0]} qcode {codes[1]}\n{SOURCE}, {corner}, make plots", path)
    return input_1db, output_1db


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's passband, tuning and compression plots.")
    parser.add_argument("--corner", default="tt", help="corner of the tuning and compression plots")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--folder", default="build/plots")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    clock = codemap.Clock()
    folder = Path(args.folder).resolve()
    corners = list(ngspice.corners())
    if args.corner not in corners:
        bench.say(f"plots: unknown corner {args.corner}; the corners are {', '.join(corners)}")
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        with codemap.pool(args.jobs) as workers:
            # trim every corner, and sweep the tuning meanwhile
            bench.say(f"plots: trimming {', '.join(corners)} on {args.jobs} workers")
            passbands = {workers.submit(corner_passband, corner, folder / f"passband_{corner}"): corner
                         for corner in corners}
            tuning = workers.submit(tuning_centres, args.corner, folder / f"tuning_{args.corner}")
            found = {}
            outputs = None
            for future in concurrent.futures.as_completed(passbands):
                corner = passbands[future]
                found[corner] = future.result()
                bench.say(f"plots: passband at {corner} done, {len(found)} of {len(corners)}")

                # step the input at the corner's trim, one transient per worker
                if corner == args.corner:
                    trimmed = found[corner]
                    codes = (trimmed["fcode"], trimmed["qcode"])
                    inputs = input_steps()
                    outputs = [workers.submit(compression_output, corner, folder / f"compression_{index:02d}",
                                              *codes, trimmed["centre"], amplitude)
                               for index, amplitude in enumerate(inputs)]
            centres = tuning.result()
            outputs = [future.result() for future in outputs]
        draw_passband(pyplot, [found[corner] for corner in corners], Path(args.out) / "passband.png")
        draw_tuning(pyplot, centres, args.corner, Path(args.out) / "tuning.png")
        point = draw_compression(pyplot, inputs, outputs, codes, args.corner, Path(args.out) / "compression.png")
    except (measure.MeasureError, ngspice.SimulationError) as error:
        bench.say(f"plots: failed: {error}")
        return 1

    # report the trims, the reach and the 1 dB point
    for corner in corners:
        each = found[corner]
        bench.say(f"plots: {corner} fcode {each['fcode']} qcode {each['qcode']} centre {each['centre'] / 1e6:.2f} MHz "
                  f"bandwidth {each['bandwidth'] / 1e6:.2f} MHz ripple {each['ripple']:.2f} dB")
    bench.say(f"plots: tuning {centres.min() / 1e6:.1f} to {centres.max() / 1e6:.1f} MHz at {args.corner}")
    bench.say(f"plots: input 1 dB point {point[0] * 1e3:.1f} mV, output {point[1] * 1e3:.1f} mV at {args.corner}")
    bench.say(f"plots: {clock.text()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
