"""Blocker margin against offset"""

import argparse
import concurrent.futures
import contextlib
import dataclasses
import io
import sys
from pathlib import Path

from . import bench, circuit, codemap, measure, model, ngspice, table, trimming

OFFSETS_MHZ = tuple(range(-200, 0, 20)) + tuple(range(20, 201, 20))
SPECIFICATION_DB = 18.0
# The reference blocker sits at the wanted tone's own level, 20 dB under the in-band 1 dB point
QUIET_DB = 20.0
COLUMNS = ["offset_mhz", "blocker_1db_mv", "margin_db", "source", "inband_1db_mv", "reference_drop_db", "note"]


@dataclasses.dataclass
class Point:
    """One blocker offset, with None where the search found nothing."""
    offset: float
    source: str
    inband: float
    blocker: float | None = None
    reference_drop: float | None = None
    note: str = ""

    @property
    def margin(self):
        return margin_db(self.blocker, self.inband)


def margin_db(blocker, inband):
    if blocker is None or inband is None:
        return None
    if not (blocker > 0 and inband > 0):
        raise measure.MeasureError(f"blocker {blocker} V and in-band {inband} V must both be positive")
    return measure.db(blocker / inband)


def window(offset):
    """Fit window that holds at least two beats between the wanted tone and the blocker."""
    return max(bench.WINDOW, 2.0 / abs(offset))


# Search

def search(wanted_out, input_1db, points=bench.POINTS):
    """Blocker level that takes 1 dB off the wanted tone, and the wanted tone's drop with the blocker at input_1db.

    wanted_out(level, index) gives the wanted tone's output with a blocker of
    that level. The levels are the blocker bench's: the in-band 1 dB point,
    then 6 dB steps from 12 dB above it, with the bracket refined 3 dB below
    the first desensed level. The reference is taken with the blocker QUIET_DB
    under the in-band 1 dB point, because near the passband a blocker at the
    1 dB point already takes part of the wanted tone and would hide itself in
    the bench's reference. Where it takes more than 1 dB, the levels step down
    6 dB at a time instead, and the bracket is refined 3 dB above the first
    level that does not desense.
    """
    found = {}
    quiet = input_1db * 10 ** (-QUIET_DB / 20)

    def drop(level):
        if level not in found:
            found[level] = wanted_out(level, len(found))
        return measure.db(found[level] / found[quiet])

    drop(quiet)
    reference_drop = drop(input_1db)
    if reference_drop < -1.0:
        for step in range(1, points):
            level = input_1db * 10 ** (-6 * step / 20)
            if level <= quiet:
                break
            if drop(level) >= -1.0:
                drop(level * 10 ** (3 / 20))
                break
    else:
        for step in range(1, points):
            level = input_1db * 10 ** ((6 + 6 * step) / 20)
            if drop(level) < -1.0:
                drop(level * 10 ** (-3 / 20))
                break
    levels = sorted(found)
    return measure.desense_point(levels, [found[level] for level in levels]), reference_drop


def worst(points):
    """The point with the smallest margin among those that have one."""
    measured = [point for point in points if point.margin is not None]
    if not measured:
        raise measure.MeasureError("no offset has a blocker margin")
    return min(measured, key=lambda point: (point.margin, point.offset))


# Table

def write_csv(path, points, comments):
    rows = [[f"{point.offset / 1e6:g}", table.field(point.blocker, 1e-3, 2), table.field(point.margin, 1, 3),
             point.source, table.field(point.inband, 1e-3, 3), table.field(point.reference_drop, 1, 3), point.note]
            for point in points]
    table.write(path, COLUMNS, rows, comments)


def read_csv(path):
    points = []
    for where, row in table.read(path, COLUMNS, "blocker-curve"):
        try:
            point = Point(offset=float(row[0]) * 1e6, source=row[3], inband=table.number(row[4], 1e-3),
                          blocker=table.number(row[1], 1e-3), reference_drop=table.number(row[5], 1), note=row[6])
        except ValueError as error:
            raise measure.MeasureError(f"{where} is unreadable: {error}") from None
        if point.source not in ("model", "transistors"):
            raise measure.MeasureError(f"{where} has the unknown source {point.source!r}")
        if point.source == "model" and point.inband is None:
            raise measure.MeasureError(f"{where} is a model row without an in-band 1 dB point")
        points.append(point)
    return points


# Summary

def summary_lines(points, timing=None):
    modelled = sorted((point for point in points if point.source == "model"), key=lambda point: point.offset)
    lines = ["offset (MHz)  blocker 1 dB (mV)  margin (dB)  source"]
    for point in modelled + [point for point in points if point.source != "model"]:
        if point.margin is None:
            lines.append(f"{point.offset / 1e6:+12g}  {'':>17}  {'':>11}  {point.source}: {point.note}")
        else:
            lines.append(f"{point.offset / 1e6:+12g}  {point.blocker * 1e3:17.1f}  {point.margin:11.2f}  {point.source}")
    failed = [point for point in modelled if point.margin is None]
    if failed:
        lines.append("no margin at " + ", ".join(f"{point.offset / 1e6:+g} MHz" for point in failed))
    low = worst(modelled)
    lines.append(f"worst offset {low.offset / 1e6:+g} MHz, margin {low.margin:.2f} dB (model)")
    transistors = [point for point in points if point.source == "transistors"]
    beside = [point for point in modelled if point.offset == bench.BLOCKER_OFFSET]
    if transistors and beside:
        model_text = "no margin" if beside[0].margin is None else f"{beside[0].margin:.2f} dB"
        own_text = "no margin" if transistors[0].margin is None else f"{transistors[0].margin:.2f} dB"
        lines.append(f"at +{bench.BLOCKER_OFFSET / 1e6:g} MHz: model {model_text}, transistors {own_text}")
    if timing:
        lines.append(timing)
    return lines


# Figure

def draw(points, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    modelled = sorted((point for point in points if point.source == "model"), key=lambda point: point.offset)
    measured = [point for point in modelled if point.margin is not None]
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for side in (-1, 1):
        branch = [point for point in measured if point.offset * side > 0]
        axes.plot([point.offset / 1e6 for point in branch], [point.margin for point in branch], "o-",
                  color="tab:blue", markersize=4, label="model" if side < 0 else None)
    for index, point in enumerate(point for point in modelled if point.margin is None):
        axes.axvline(point.offset / 1e6, color="tab:red", linestyle=":", label="no desense found" if index == 0 else None)
    for point in points:
        if point.source == "transistors" and point.margin is not None:
            axes.plot(point.offset / 1e6, point.margin, "s", color="tab:orange", markersize=7,
                      label="transistors, extracted core")
    axes.axhline(SPECIFICATION_DB, color="tab:green", linestyle="--", label=f"specification {SPECIFICATION_DB:g} dB")
    axes.set_xlabel("blocker offset from the centre (MHz)")
    axes.set_ylabel("margin (dB)")
    axes.set_title(f"Blocker margin over in-band input 1 dB point\nmodel in transient, {corner}, make blocker-curve",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    bench.say(f"blocker-curve: wrote {path}")


# Workers

def transistor_blocker(corner, folder):
    """The blocker bench on the transistors, with the figures it prints."""
    setup = ngspice.from_corner(corner, folder)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        bench.blocker(setup)
    return model.parse_figures(printed.getvalue(), "the blocker bench")


def transistor_trim(corner, folder):
    setup = ngspice.from_corner(corner, folder)
    with circuit.Filter(setup, span=circuit.SPAN, log=bench.say) as filt:
        result, _ = bench.trimmed(setup, filt)
    return result.fcode, result.qcode, result.centre


def model_inband(modelled, folder, fcode, qcode):
    """The model's centre at the codes and its in-band input 1 dB point there."""
    setup = dataclasses.replace(modelled, folder=Path(folder))
    with circuit.Filter(setup, span=circuit.SPAN, log=bench.say) as filt:
        centre = trimming.filt_centre(filt, fcode, qcode)
    (input_1db, _), _ = bench.compression_sweep(setup, fcode, qcode, centre, 8e-3, "inband")
    bench.say(f"blocker-curve: model centre {centre / 1e6:.2f} MHz, in-band input 1 dB {input_1db * 1e3:.2f} mV")
    return centre, input_1db


def model_offset(modelled, folder, fcode, qcode, centre, input_1db, offset):
    setup = dataclasses.replace(modelled, folder=Path(folder))
    wanted = input_1db / 10
    label = f"{offset / 1e6:+g} MHz"

    def wanted_out(level, index):
        parts = [(centre, wanted), (centre + offset, level)]
        out = bench.tones(setup, fcode, qcode, parts, f"blocker_{index}", bench.DWELL, window=window(offset))[0, 0]
        bench.say(f"blocker-curve: {label}: {level * 1e3:.1f} mV peak blocker leaves the wanted tone at "
                  f"{out * 1e3:.3f} mV peak")
        return out

    point = Point(offset=offset, source="model", inband=input_1db)
    try:
        point.blocker, point.reference_drop = search(wanted_out, input_1db)
    except (measure.MeasureError, ngspice.SimulationError) as error:
        point.note = str(error)
        bench.say(f"blocker-curve: {label}: no margin ({error})")
        return point
    bench.say(f"blocker-curve: {label}: blocker 1 dB {point.blocker * 1e3:.1f} mV, margin {point.margin:.2f} dB")
    return point


def main(argv=None):
    parser = argparse.ArgumentParser(description="Blocker margin of the model against offset, at the transistors' trim.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--folder", default="build/blocker_curve")
    parser.add_argument("--png", default="doc/blocker_curve.png")
    args = parser.parse_args(argv)
    clock = codemap.Clock()
    folder = Path(args.folder).resolve()
    run = folder / args.corner
    points = []

    try:
        setup = ngspice.from_corner(args.corner, run / "fit")
        with codemap.pool(args.jobs) as workers:
            # start the transistors' own bench first, since it takes longest
            bench.say(f"blocker-curve: {args.corner}, {args.jobs} workers; transistors' blocker bench started")
            own = workers.submit(transistor_blocker, args.corner, run / "transistors")

            # trim the transistors and fit the model meanwhile
            trimmed = workers.submit(transistor_trim, args.corner, run / "trim")
            fitted = codemap.fit_in_pool(workers, args.corner, run)
            modelled = model.model_setup(setup, fitted, run / "model")
            fcode, qcode, _ = trimmed.result()
            bench.say(f"blocker-curve: transistors trimmed to fcode {fcode} qcode {qcode}")

            # in-band 1 dB point of the model, then every offset
            centre, input_1db = workers.submit(model_inband, modelled, run / "inband", fcode, qcode).result()
            futures = {workers.submit(model_offset, modelled, run / f"offset_{offset:+d}", fcode, qcode, centre,
                                      input_1db, offset * 1e6): offset for offset in OFFSETS_MHZ}
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                points.append(future.result())
                bench.say(f"blocker-curve: offset {futures[future]:+d} MHz done, {done} of {len(futures)}")

            # the transistors' figure at 100 MHz
            reference = Point(offset=bench.BLOCKER_OFFSET, source="transistors", inband=None)
            try:
                figures = own.result()
                reference.inband = figures["inband_1db_mv"] * 1e-3
                reference.blocker = figures["blocker_1db_mv"] * 1e-3
                reference.note = f"blocker bench at fcode {figures['fcode']:g} qcode {figures['qcode']:g}"
                if (figures["fcode"], figures["qcode"]) != (fcode, qcode):
                    reference.note += f", not the codes of the model's runs (fcode {fcode} qcode {qcode})"
            except (measure.MeasureError, ngspice.SimulationError, KeyError) as error:
                reference.note = f"blocker bench failed: {error}"
            points.append(reference)
    except (measure.MeasureError, ngspice.SimulationError) as error:
        bench.say(f"blocker-curve: failed: {error}")
        return 1

    # write the table, the figure and the summary
    points.sort(key=lambda point: (point.source != "model", point.offset))
    timing = clock.text()
    comments = [f"JULEQ blocker margin against offset at {args.corner}: model rows from the Verilog-A model in "
                "transient, fitted from the block decks on the extracted tank core, at the transistors' trimmed "
                f"codes fcode {fcode} qcode {qcode} (make blocker-curve)",
                f"model centre {centre / 1e6:.3f} MHz, wanted tone {input_1db / 10 * 1e3:.3f} mV peak at the centre, "
                f"reference blocker {QUIET_DB:g} dB under the in-band input 1 dB point",
                "transistors row from the blocker bench on the transistors with the extracted tank core",
                "margin_db = 20 log10(blocker_1db / inband_1db); amplitudes are source EMF peaks",
                timing]
    csv_path = folder / f"blocker_curve_{args.corner}.csv"
    write_csv(csv_path, points, comments)
    bench.say(f"blocker-curve: wrote {csv_path}")
    draw(points, args.corner, args.png)
    try:
        lines = summary_lines(points, timing)
    except measure.MeasureError as error:
        bench.say(f"blocker-curve: failed: {error}")
        return 1
    (folder / f"blocker_curve_{args.corner}.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        bench.say(f"blocker-curve: {line}")
    failed = [point for point in points if point.margin is None]
    if failed:
        bench.say(f"blocker-curve: failed: {len(failed)} points have no margin")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
