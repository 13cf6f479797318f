"""Frequency and Q code trim."""

import sys
from dataclasses import dataclass, field

import numpy as np

from juleq.measure import (
    MeasureError,
    as_array,
    as_number,
    band_edges,
    centre,
    coupling_factor,
    peak,
    phase_offset,
    ripple_db,
    stable_phase,
    value_at,
)


# phase turn that ends the coarse Q steps, half way to an unstable code
COARSE_PHASE = 45.0


class TrimError(MeasureError):
    """Raised when no code meets the trim targets or a confirmation fails."""


@dataclass
class Response:
    """One AC sweep at a code pair: output, tank-1 and tank-2 responses against frequency."""

    freq: np.ndarray
    out: np.ndarray
    tank1: np.ndarray
    tank2: np.ndarray

    def __post_init__(self):
        self.freq = as_array("freq", self.freq, 3)
        if np.any(np.diff(self.freq) <= 0):
            raise MeasureError("response freq must be strictly increasing")
        for name in ("out", "tank1", "tank2"):
            values = as_array(name, getattr(self, name), 3, complex_ok=True).astype(complex)
            if values.size != self.freq.size:
                raise MeasureError(f"response {name} has {values.size} points but freq has {self.freq.size}")
            setattr(self, name, values)


@dataclass
class TrimRow:
    """What one Q code showed during the search, with None where nothing could be measured."""

    qcode: int
    stable: bool
    phase_offset: float
    bandwidth: float | None = None
    ripple: float | None = None
    centre: float | None = None
    coupling: float | None = None
    candidate: bool = False
    note: str = ""


@dataclass
class TrimResult:
    """Chosen codes with the figures measured at them."""

    fcode: int
    qcode: int
    bandwidth: float
    ripple: float
    centre: float
    coupling: float
    evaluations: int
    rows: list = field(default_factory=list)
    stop_reason: str = ""
    confirmations: int = 0
    reference: tuple = ()
    codes: tuple = ()


def _stderr(message):
    print(message, file=sys.stderr, flush=True)


def _codes(name, codes):
    if codes is None or isinstance(codes, (str, bytes)):
        raise TrimError(f"{name} must be a range or list of integer codes")
    try:
        listed = list(codes)
    except TypeError:
        raise TrimError(f"{name} must be a range or list of integer codes") from None
    if not listed:
        raise TrimError(f"{name} is empty")
    if any(isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) for code in listed):
        raise TrimError(f"{name} must hold integers only")
    return sorted({int(code) for code in listed})


def _limit(name, value):
    number = as_number(name, value)
    if number < 1 or number != int(number):
        raise TrimError(f"{name} must be a positive whole number")
    return int(number)


def _call(respond, fcode, qcode):
    response = respond(fcode, qcode)
    if not isinstance(response, Response):
        raise TrimError(f"respond({fcode}, {qcode}) returned {type(response).__name__}, not Response")
    return response


def find_frequency_code(respond, qcode, target=850e6, codes=range(64), max_evaluations=10, log=None):
    """Frequency code whose centre lies nearest target, as (fcode, centre, evaluations).

    The centre must fall as the code rises. The code is found by bisection,
    and then both neighbours are compared, so a small non-monotonic step in
    the capacitor bank cannot hide a nearer code.
    """
    log = log or _stderr
    codes = _codes("codes", codes)
    target = as_number("target", target)
    limit = _limit("max_evaluations", max_evaluations)
    centres = {}

    # Measure one code at most once
    def centre_of(index):
        code = codes[index]
        if code not in centres:
            if len(centres) >= limit:
                raise TrimError(f"find_frequency_code: {limit} evaluations used before a code was found")
            response = _call(respond, code, qcode)
            try:
                centres[code] = centre(response.freq, np.abs(response.out))
            except MeasureError as error:
                raise TrimError(f"find_frequency_code: fcode {code} at qcode {qcode}: {error}") from None
            log(f"find_frequency_code: fcode {code} centre {centres[code] / 1e6:.3f} MHz")
        return centres[code]

    # Bisect for the first code at or below target
    low, high = 0, len(codes) - 1
    while low < high:
        middle = (low + high) // 2
        if centre_of(middle) > target:
            low = middle + 1
        else:
            high = middle

    # Compare the neighbours
    nearby = [index for index in (low - 1, low, low + 1) if 0 <= index < len(codes)]
    best = min(nearby, key=lambda index: (abs(centre_of(index) - target), index))

    # Check the direction of the bank
    measured = sorted(centres)
    if len(measured) > 1 and centres[measured[0]] <= centres[measured[-1]]:
        raise TrimError(
            f"find_frequency_code: centre does not fall with fcode "
            f"({centres[measured[0]] / 1e6:.3f} MHz at fcode {measured[0]}, "
            f"{centres[measured[-1]] / 1e6:.3f} MHz at fcode {measured[-1]})")
    if (best == 0 and centres[codes[0]] < target) or (best == len(codes) - 1 and centres[codes[-1]] > target):
        log(f"find_frequency_code: target {target / 1e6:.3f} MHz lies beyond the reach of the codes")

    code = codes[best]
    log(f"find_frequency_code: chose fcode {code} centre {centres[code] / 1e6:.3f} MHz after {len(centres)} evaluations")
    return code, centres[code], len(centres)


def phase_reference(response):
    # Take the peak when the reference band does not fit in the sweep, which only sets where the phase is read.
    magnitude = np.abs(response.out)
    try:
        frequency = centre(response.freq, magnitude)
    except MeasureError:
        frequency = peak(response.freq, magnitude)[0]
    return frequency, float(np.degrees(np.angle(value_at(response.freq, response.tank1, frequency))))


def code_row(response, qcode, reference_frequency, reference_phase, max_ripple_db, min_coupling):
    phase = float(np.degrees(np.angle(value_at(response.freq, response.tank1, reference_frequency))))
    row = TrimRow(qcode=qcode, stable=stable_phase(phase, reference_phase),
                  phase_offset=phase_offset(phase, reference_phase))
    if not row.stable:
        row.note = "unstable"
        return row

    # Measure the passband
    magnitude = np.abs(response.out)
    try:
        low, high = band_edges(response.freq, magnitude)
        row.bandwidth = high - low
        row.centre = 0.5 * (low + high)
        row.ripple = ripple_db(response.freq, magnitude)
        row.coupling = coupling_factor(value_at(response.freq, response.tank1, row.centre),
                                       value_at(response.freq, response.tank2, row.centre))
    except MeasureError as error:
        row.note = str(error)
        return row

    # Apply the limits
    notes = []
    if row.ripple > max_ripple_db:
        notes.append("ripple above limit")
    if row.coupling < min_coupling:
        notes.append("coupling below limit")
    row.candidate = not notes
    row.note = ", ".join(notes)
    return row


def _describe(row):
    if row.bandwidth is None:
        return f"qcode {row.qcode} phase offset {row.phase_offset:.1f} deg, {row.note}"
    text = (f"qcode {row.qcode} bw {row.bandwidth / 1e6:.3f} MHz ripple {row.ripple:.2f} dB "
            f"coupling {row.coupling:.3f} centre {row.centre / 1e6:.3f} MHz phase offset {row.phase_offset:.1f} deg")
    return f"{text}, {row.note}" if row.note else text


def choose(candidates, target_bw, window):
    """The candidate with the largest coupling factor within window of target_bw, else the one nearest target_bw."""
    window = as_number("bandwidth_window", window)
    if window < 0:
        raise TrimError("bandwidth_window must not be negative")
    if not candidates:
        raise TrimError("choose: no candidates")
    inside = [row for row in candidates if abs(row.bandwidth - target_bw) <= window]
    if inside:
        return max(inside, key=lambda row: (row.coupling, -row.qcode))
    return min(candidates, key=lambda row: (abs(row.bandwidth - target_bw), row.qcode))


def _far(row, min_coupling, coarse_coupling):
    """True when a row lies far enough below the candidates and the unstable codes to skip the codes under it."""
    return (row.stable and row.bandwidth is not None and abs(row.phase_offset) < COARSE_PHASE
            and row.coupling < coarse_coupling * min_coupling)


def find_q_code(respond, fcode, target_bw=18e6, max_ripple_db=1.0, min_coupling=1.0,
                codes=range(64), reference_qcode=0, max_evaluations=64, log=None, coarse_step=4,
                coarse_coupling=0.7, bandwidth_window=1.5e6):
    """Q code for target_bw among stable codes, as a TrimResult.

    Among the candidates whose bandwidth lies within bandwidth_window of
    target_bw, the one with the largest coupling factor is taken, because the
    bandwidth hardly depends on the Q code there while a larger coupling
    factor lets tank 2 compress ahead of tank 1 in band, which is what gives
    blocker margin. Where no candidate lies within the window, the one nearest
    target_bw is taken.

    The search starts at reference_qcode, which is taken as stable, and steps
    upward. It stops at the first code whose tank-1 phase at the reference
    centre has turned by 90 degrees or more. No code at or above that one is
    ever returned, because an unstable code's AC magnitude looks like that of
    a stable one.

    The search steps coarse_step codes at a time while a code is stable, its
    phase has turned by less than COARSE_PHASE and its coupling factor is
    below coarse_coupling times min_coupling. From the last code that met
    this it steps one code at a time. A skipped code lies below one whose
    coupling factor shows a net conductance well above zero, and its own
    coupling factor is lower still, so it can be neither unstable nor a
    candidate. A coarse_step of 1 measures every code.
    """
    log = log or _stderr
    codes = _codes("codes", codes)
    target_bw = as_number("target_bw", target_bw)
    max_ripple_db = as_number("max_ripple_db", max_ripple_db)
    min_coupling = as_number("min_coupling", min_coupling)
    coarse_coupling = as_number("coarse_coupling", coarse_coupling)
    limit = _limit("max_evaluations", max_evaluations)
    stride = _limit("coarse_step", coarse_step)
    if reference_qcode not in codes:
        raise TrimError(f"reference qcode {reference_qcode} is not among the codes")
    upward = [code for code in codes if code >= reference_qcode]

    # Measure the reference
    response = _call(respond, fcode, upward[0])
    reference = phase_reference(response)
    log(f"find_q_code: reference qcode {upward[0]} at {reference[0] / 1e6:.3f} MHz phase {reference[1]:.1f} deg")
    found = {}

    def measure_row(index, response=None):
        code = upward[index]
        if code not in found:
            if len(found) >= limit:
                return None
            if response is None:
                response = _call(respond, fcode, code)
            found[code] = code_row(response, code, *reference, max_ripple_db, min_coupling)
            log(f"find_q_code: fcode {fcode} {_describe(found[code])}")
        return found[code]

    # Step coarsely while far below the candidates
    measure_row(0, response)
    index = 0
    while stride > 1 and _far(found[upward[index]], min_coupling, coarse_coupling) and index + stride < len(upward):
        row = measure_row(index + stride)
        if row is None:
            break
        if not _far(row, min_coupling, coarse_coupling):
            break
        index += stride

    # Step one code at a time to the first unstable code
    stop_reason = "end of codes"
    while index < len(upward):
        row = measure_row(index)
        if row is None:
            stop_reason = f"evaluation limit {limit}"
            log(f"find_q_code: stopped after {limit} evaluations")
            break
        if not row.stable:
            stop_reason = f"unstable at qcode {row.qcode}"
            break
        index += 1

    # Pick the nearest bandwidth below where the stepping stopped
    bound = upward[index] if index < len(upward) else upward[-1] + 1
    rows = [found[code] for code in sorted(found) if code <= bound]
    candidates = [row for row in rows if row.candidate and row.qcode < bound]
    if not candidates:
        seen = "; ".join(_describe(row) for row in rows)
        raise TrimError(f"find_q_code: no stable code meets the limits at fcode {fcode} ({stop_reason}): {seen}")
    best = choose(candidates, target_bw, bandwidth_window)
    log(f"find_q_code: chose qcode {best.qcode} bw {best.bandwidth / 1e6:.3f} MHz coupling {best.coupling:.3f} "
        f"({stop_reason})")
    return TrimResult(fcode=fcode, qcode=best.qcode, bandwidth=best.bandwidth, ripple=best.ripple,
                      centre=best.centre, coupling=best.coupling, evaluations=len(found), rows=rows,
                      stop_reason=stop_reason, reference=reference, codes=tuple(upward))


def trim(respond, confirm=None, target=850e6, target_bw=18e6, tuning_qcode=0, max_ripple_db=1.0,
         min_coupling=1.0, fcodes=range(64), qcodes=range(64), reference_qcode=0, max_steps=3, log=None):
    """Frequency code at tuning_qcode, then Q code, then an optional transient confirmation.

    confirm(fcode, qcode) returns True when a kick dies away. When it returns
    False the Q code is stepped down one code and confirmed again, at most
    max_steps times. The stepped-down code keeps the figures measured for it
    during the search, and it is not held to the ripple and coupling limits.
    """
    log = log or _stderr
    fcode, _, frequency_evaluations = find_frequency_code(respond, tuning_qcode, target, fcodes, log=log)
    result = find_q_code(respond, fcode, target_bw, max_ripple_db, min_coupling, qcodes, reference_qcode, log=log)
    result.evaluations += frequency_evaluations
    if confirm is None:
        return result

    # Confirm, stepping down on failure
    steps = 0
    while True:
        passed = confirm(fcode, result.qcode)
        result.confirmations += 1
        if not isinstance(passed, (bool, np.bool_)):
            raise TrimError(f"confirm({fcode}, {result.qcode}) returned {passed!r}, not True or False")
        if passed:
            log(f"trim: fcode {fcode} qcode {result.qcode} confirmed")
            return result
        log(f"trim: fcode {fcode} qcode {result.qcode} failed the kick check")
        if steps == max_steps:
            raise TrimError(f"trim: fcode {fcode} still fails the kick check after {steps} steps down "
                            f"to qcode {result.qcode}")
        row = _lower_row(respond, result, max_ripple_db, min_coupling, log)
        if row.bandwidth is None:
            raise TrimError(f"trim: stepped down to qcode {row.qcode}, which could not be measured ({row.note})")
        if not row.candidate:
            log(f"trim: qcode {row.qcode} misses the search limits ({row.note})")
        result.qcode, result.bandwidth, result.ripple = row.qcode, row.bandwidth, row.ripple
        result.centre, result.coupling = row.centre, row.coupling
        steps += 1


def _lower_row(respond, result, max_ripple_db, min_coupling, log):
    """Row of the next lower searched code, measured now when the coarse steps passed over it."""
    searched = {row.qcode: row for row in result.rows}
    position = result.codes.index(result.qcode)
    if position == 0:
        raise TrimError(f"trim: qcode {result.qcode} failed the kick check and no lower code was searched")
    code = result.codes[position - 1]
    if code not in searched:
        row = code_row(_call(respond, result.fcode, code), code, *result.reference, max_ripple_db, min_coupling)
        log(f"trim: fcode {result.fcode} {_describe(row)}")
        result.rows = sorted(result.rows + [row], key=lambda row: row.qcode)
        result.evaluations += 1
        return row
    return searched[code]
