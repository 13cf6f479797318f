"""Code map of the model"""

import argparse
import concurrent.futures
import dataclasses
import math
import multiprocessing
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import bench, circuit, measure, model, ngspice, table, trim

CODES = range(64)
SWEEP = (650e6, 1050e6, 801)
BLOCK = 8
# Close to the stability limit one mode's peak narrows below the 0.5 MHz grid, so its band is only indicative
FINE_STEPS = 4
TARGET_BW = 18e6
COLUMNS = ["fcode", "qcode", "stable", "centre_mhz", "bw_mhz", "ripple_db", "note"]


@dataclasses.dataclass
class Cell:
    """One code pair of the map, with None where nothing could be measured."""
    fcode: int
    qcode: int
    stable: bool | None
    centre: float | None = None
    bandwidth: float | None = None
    ripple: float | None = None
    note: str = ""


class Clock:
    """Wall time and the CPU time of this process and every child it has waited for."""

    def __init__(self):
        self.wall = time.monotonic()
        self.cpu = self.used()

    @staticmethod
    def used():
        total = 0.0
        for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
            usage = resource.getrusage(who)
            total += usage.ru_utime + usage.ru_stime
        return total

    def text(self):
        wall = time.monotonic() - self.wall
        cpu = self.used() - self.cpu
        return f"wall {wall:.0f} s, CPU {cpu:.0f} s ({cpu / max(wall, 1e-9):.1f} cores on average)"


def pool(jobs):
    if jobs < 1:
        raise ValueError(f"-j must be at least 1, got {jobs}")
    return concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("spawn"))


# Model fit

def deck_figures(corner, folder, name):
    setup = ngspice.from_corner(corner, folder)
    return model.block_figures(setup, name)


def fit_in_pool(workers, corner, folder):
    """Run the block decks side by side, each in a folder of its own, and fit the model's cards."""
    folder = Path(folder)
    futures = {name: workers.submit(deck_figures, corner, folder / f"deck_{name}", name) for name in model.DECKS}
    decks = {name: future.result() for name, future in futures.items()}
    return model.fit(decks, float(ngspice.corners()[corner]["vdd"]))


# Measurement

def measure_fcode(respond, fcode, qcodes=CODES):
    """Every Q code at one frequency code, with the trim's phase test against the first Q code."""
    qcodes = list(qcodes)
    reference = trim.phase_reference(respond(fcode, qcodes[0]))
    cells = []
    for qcode in qcodes:
        response = respond(fcode, qcode)
        try:
            row = trim.code_row(response, qcode, *reference, math.inf, 0.0)
        except measure.MeasureError as error:
            cells.append(Cell(fcode, qcode, None, note=f"no phase test: {error}"))
            continue
        note = "" if row.stable and row.bandwidth is not None else row.note
        if row.bandwidth is not None and row.bandwidth < FINE_STEPS * np.median(np.diff(response.freq)):
            note = f"band spans fewer than {FINE_STEPS} sweep steps"
        cells.append(Cell(fcode, qcode, row.stable, row.centre, row.bandwidth, row.ripple, note))
    return cells


def first_unstable(cells):
    """The lowest unstable Q code at each frequency code, None where every code is stable."""
    found = {}
    for cell in cells:
        found.setdefault(cell.fcode, None)
        if cell.stable is False and (found[cell.fcode] is None or cell.qcode < found[cell.fcode]):
            found[cell.fcode] = cell.qcode
    return found


def past_limit(cells):
    """Cells with every code above the first unstable one marked unstable.

    The phase of a code above the limit can come back inside 90 degrees where a
    binary-weighted Q array steps down, yet the trim never goes past the first
    unstable code, so the map does not either.
    """
    limits = first_unstable(cells)
    marked = []
    for cell in cells:
        limit = limits[cell.fcode]
        if limit is not None and cell.qcode > limit and cell.stable is not False:
            cell = Cell(cell.fcode, cell.qcode, False, note=f"above qcode {limit}, the first unstable code")
        marked.append(cell)
    return marked


def check_complete(cells, codes=CODES):
    seen = {}
    for cell in cells:
        pair = (cell.fcode, cell.qcode)
        if pair in seen:
            raise measure.MeasureError(f"code map holds fcode {pair[0]} qcode {pair[1]} twice")
        seen[pair] = cell
    missing = [(fcode, qcode) for fcode in codes for qcode in codes if (fcode, qcode) not in seen]
    if missing:
        raise measure.MeasureError(f"code map lacks {len(missing)} code pairs, the first fcode {missing[0][0]} "
                                   f"qcode {missing[0][1]}")
    return [seen[(fcode, qcode)] for fcode in codes for qcode in codes]


# Summary

@dataclasses.dataclass
class Summary:
    centres: tuple
    bandwidths: tuple
    unstable: dict
    nearest: dict
    unmeasured: int
    coarse: int = 0
    resolved: tuple = ()

    def lines(self):
        limits = [code for code in self.unstable.values() if code is not None]
        lines = [f"centre {self.centres[0] / 1e6:.1f} to {self.centres[1] / 1e6:.1f} MHz over stable codes",
                 f"3 dB bandwidth {self.bandwidths[0] / 1e6:.2f} to {self.bandwidths[1] / 1e6:.2f} MHz over stable codes"]
        if limits:
            lines.append(f"first unstable qcode {min(limits)} to {max(limits)}")
        always = [fcode for fcode, code in self.unstable.items() if code is None]
        if always:
            lines.append(f"every qcode stable at fcode {', '.join(map(str, always))}")
        if self.unmeasured:
            lines.append(f"{self.unmeasured} stable codes without a measurable 3 dB band")
        if self.coarse:
            lines.append(f"{self.coarse} stable codes whose band spans fewer than {FINE_STEPS} sweep steps")
        if self.coarse and self.resolved:
            lines.append(f"3 dB bandwidth {self.resolved[0] / 1e6:.2f} to {self.resolved[1] / 1e6:.2f} MHz over the "
                         "others")
        lines.append(f"qcode nearest {TARGET_BW / 1e6:g} MHz at each fcode:")
        for fcode, found in self.nearest.items():
            if found is None:
                lines.append(f"  fcode {fcode:2d}: no stable code with a band")
            else:
                lines.append(f"  fcode {fcode:2d}: qcode {found.qcode:2d}, {found.bandwidth / 1e6:.2f} MHz at "
                             f"{found.centre / 1e6:.1f} MHz, ripple {found.ripple:.2f} dB")
        return lines


def summarise(cells, target=TARGET_BW):
    measured = [cell for cell in cells if cell.stable and cell.bandwidth is not None]
    if not measured:
        raise measure.MeasureError("no stable code has a measurable 3 dB band")
    nearest = {}
    for cell in cells:
        nearest.setdefault(cell.fcode, None)
    for cell in measured:
        best = nearest[cell.fcode]
        if best is None or (abs(cell.bandwidth - target), cell.qcode) < (abs(best.bandwidth - target), best.qcode):
            nearest[cell.fcode] = cell
    centres = [cell.centre for cell in measured]
    widths = [cell.bandwidth for cell in measured]
    unmeasured = sum(1 for cell in cells if cell.stable and cell.bandwidth is None)
    fine = [cell.bandwidth for cell in measured if "sweep steps" not in cell.note]
    return Summary(centres=(min(centres), max(centres)), bandwidths=(min(widths), max(widths)),
                   unstable=first_unstable(cells), nearest=nearest, unmeasured=unmeasured,
                   coarse=len(measured) - len(fine), resolved=(min(fine), max(fine)) if fine else ())


# Table

def write_csv(path, cells, comments):
    rows = [[cell.fcode, cell.qcode, "" if cell.stable is None else int(cell.stable), table.field(cell.centre, 1e6, 4),
             table.field(cell.bandwidth, 1e6, 4), table.field(cell.ripple, 1, 4), cell.note] for cell in cells]
    table.write(path, COLUMNS, rows, comments)


def read_csv(path):
    cells = []
    for where, row in table.read(path, COLUMNS, "codemap"):
        try:
            fcode, qcode = int(row[0]), int(row[1])
            if row[2] not in ("", "0", "1"):
                raise ValueError(f"stable is {row[2]!r}")
            stable = None if row[2] == "" else row[2] == "1"
            cells.append(Cell(fcode, qcode, stable, table.number(row[3], 1e6), table.number(row[4], 1e6),
                              table.number(row[5], 1.0), row[6]))
        except ValueError as error:
            raise measure.MeasureError(f"{where} is unreadable: {error}") from None
    return cells


# Figure

def grid(cells, field, codes=CODES):
    values = np.full((len(codes), len(codes)), np.nan)
    for cell in cells:
        value = getattr(cell, field)
        if cell.stable and value is not None:
            values[cell.fcode, cell.qcode] = value
    return np.ma.masked_invalid(values)


def draw(cells, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    centres = grid(cells, "centre") / 1e6
    widths = grid(cells, "bandwidth") / 1e6
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.2, 3.4), dpi=100, sharey=True)
    for axes, values, label, colours in ((left, centres, "centre (MHz)", "viridis"),
                                         (right, widths, "3 dB bandwidth (MHz)", "magma")):
        palette = matplotlib.colormaps[colours].copy()
        palette.set_bad("0.8")
        image = axes.imshow(values, origin="lower", aspect="auto", cmap=palette, interpolation="nearest",
                            extent=(-0.5, 63.5, -0.5, 63.5))
        bar = figure.colorbar(image, ax=axes, fraction=0.06, pad=0.02)
        bar.ax.tick_params(labelsize=7)
        bar.set_label(label, fontsize=8)

        # mark the 18 MHz contour on both panels
        if widths.count() and widths.min() < TARGET_BW / 1e6 < widths.max():
            axes.contour(np.arange(64), np.arange(64), widths, levels=[TARGET_BW / 1e6], colors="cyan",
                         linewidths=1.0)
        axes.set_xlabel("qcode", fontsize=8)
        axes.tick_params(labelsize=7)
    left.set_ylabel("fcode", fontsize=8)
    left.set_title("centre", fontsize=8)
    right.set_title(f"bandwidth, {TARGET_BW / 1e6:g} MHz contour in cyan", fontsize=8)
    figure.suptitle(f"JULEQ code map, model, {corner}, make codemap (grey: unstable)", fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    bench.say(f"codemap: wrote {path}")


# Workers

def map_block(modelled, folder, fcodes):
    """One block of frequency codes in its own folder and ngspice session."""
    setup = dataclasses.replace(modelled, folder=Path(folder))
    cells = []
    with circuit.Filter(setup, sweep=SWEEP, span=circuit.SPAN, log=bench.say) as filt:
        for fcode in fcodes:
            found = measure_fcode(filt.respond, fcode)
            limit = first_unstable(found)[fcode]
            bench.say(f"codemap: fcode {fcode} mapped, first unstable qcode {limit}")
            cells += found
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="Map centre, bandwidth and stability of the model over every code pair.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--folder", default="build/codemap")
    parser.add_argument("--png", default="doc/codemap.png")
    args = parser.parse_args(argv)
    clock = Clock()
    folder = Path(args.folder).resolve()
    run = folder / args.corner

    try:
        setup = ngspice.from_corner(args.corner, run / "fit")
        with pool(args.jobs) as workers:
            # fit the model at the corner
            bench.say(f"codemap: fitting the model at {args.corner} from the block decks, {args.jobs} workers")
            fitted = fit_in_pool(workers, args.corner, run)
            modelled = model.model_setup(setup, fitted, run / "model")

            # map the blocks of frequency codes
            blocks = [list(CODES)[start:start + BLOCK] for start in range(0, len(CODES), BLOCK)]
            futures = {workers.submit(map_block, modelled, run / f"block{index}", block): index
                       for index, block in enumerate(blocks)}
            cells = []
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                cells += future.result()
                block = blocks[futures[future]]
                bench.say(f"codemap: block of fcodes {block[0]} to {block[-1]} done, {done} of {len(blocks)}")
        cells = past_limit(check_complete(cells))
        summary = summarise(cells)
    except (measure.MeasureError, ngspice.SimulationError) as error:
        bench.say(f"codemap: failed: {error}")
        return 1

    # write the table, the figure and the summary
    timing = clock.text()
    comments = [f"JULEQ code map from the Verilog-A model at {args.corner}, fitted from the block decks on the "
                "extracted tank core (make codemap)",
                f"AC sweep {SWEEP[0] / 1e6:g} to {SWEEP[1] / 1e6:g} MHz, {SWEEP[2]} points, narrowed to "
                f"{circuit.SPAN / 1e6:g} MHz about the centre",
                "stable is the trim's tank-1 phase test against qcode 0, and every code above the first "
                "unstable one is unstable",
                f"{timing}"]
    csv_path = folder / f"codemap_{args.corner}.csv"
    write_csv(csv_path, cells, comments)
    bench.say(f"codemap: wrote {csv_path}")
    draw(cells, args.corner, args.png)
    lines = [f"code map of the model at {args.corner}"] + summary.lines() + [timing]
    (folder / f"codemap_{args.corner}.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        bench.say(f"codemap: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
