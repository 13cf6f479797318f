"""Filter measurements."""

import math
import numbers

import numpy as np


class MeasureError(ValueError):
    """Raised when an input is unusable or a figure cannot be measured."""


# Input checks

def as_array(name, values, minimum=1, complex_ok=False):
    """Return values as a finite 1-D float (or complex) array, else raise MeasureError."""
    if values is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise MeasureError(f"{name} is text, not numbers")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} cannot be read as numbers ({error})") from None
    kinds = "iufc" if complex_ok else "iuf"
    if array.dtype.kind not in kinds:
        raise MeasureError(f"{name} holds {array.dtype} values, not numbers")
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains nan or infinite values")
    return array.astype(complex if array.dtype.kind == "c" else float)


def as_number(name, value, complex_ok=False):
    """Return value as a finite float (or complex), else raise MeasureError."""
    if value is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value[()]
    allowed = numbers.Number if complex_ok else numbers.Real
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, allowed):
        raise MeasureError(f"{name} must be a number, got {value!r}")
    number = complex(value) if isinstance(value, complex) or np.iscomplexobj(value) else float(value)
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise MeasureError(f"{first_name} has {first.size} points but {second_name} has {second.size}")


def _increasing(name, values, strict=True):
    steps = np.diff(values)
    if strict and np.any(steps <= 0):
        raise MeasureError(f"{name} must be strictly increasing")
    if not strict and np.any(steps < 0):
        raise MeasureError(f"{name} must not decrease")


def _response(freq, mag, minimum=3):
    freq = as_array("freq", freq, minimum)
    mag = as_array("mag", mag, minimum)
    _same_length("freq", freq, "mag", mag)
    _increasing("freq", freq)
    if np.any(mag < 0):
        raise MeasureError("mag must be a linear magnitude (take abs() of a complex response)")
    if not np.any(mag > 0):
        raise MeasureError("mag is zero everywhere")
    return freq, mag


def _positive(name, value):
    number = as_number(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


# Levels

def db(x):
    """20 log10 |x| of a number or an array. Zero has no level."""
    if isinstance(x, numbers.Number) and not isinstance(x, (bool, np.bool_)):
        value = abs(as_number("x", x, complex_ok=True))
        if value == 0:
            raise MeasureError("db of zero")
        return 20.0 * math.log10(value)
    values = np.abs(as_array("x", x, complex_ok=True))
    if np.any(values == 0):
        raise MeasureError("db of zero")
    return 20.0 * np.log10(values)


def dbm(amplitude_volts, resistance=50.0):
    """Power in dBm of a sine of peak amplitude amplitude_volts across resistance."""
    amplitude = as_number("amplitude_volts", amplitude_volts)
    resistance = _positive("resistance", resistance)
    if amplitude == 0:
        raise MeasureError("dbm of zero amplitude")
    return 10.0 * math.log10(amplitude * amplitude / (2.0 * resistance) / 1e-3)


def _db_floor(mag):
    # Clip exact zeros far below the peak so that edge interpolation stays finite.
    floor = mag.max() * 1e-15
    return 20.0 * np.log10(np.maximum(mag, floor))


def _vertex(x, y, index, kind):
    """Parabola through the samples around index: refined position in x and value in y."""
    if index <= 0 or index >= len(x) - 1:
        return float(x[index]), float(y[index])
    offsets = x[index - 1:index + 2] - x[index]
    scale = offsets[2] - offsets[0]
    a, b, c = np.polyfit(offsets / scale, y[index - 1:index + 2], 2)
    if (kind == "max" and a >= 0) or (kind == "min" and a <= 0):
        return float(x[index]), float(y[index])
    position = float(np.clip(-b / (2 * a), offsets[0] / scale, offsets[2] / scale))
    return float(x[index] + position * scale), float(a * position * position + b * position + c)


# Magnitude response

def peak(freq, mag):
    """Frequency and linear magnitude of the maximum, refined by a parabola in dB."""
    freq, mag = _response(freq, mag, minimum=1)
    frequency, level = _vertex(freq, _db_floor(mag), int(np.argmax(mag)), "max")
    return frequency, float(10.0 ** (level / 20.0))


def band_edges(freq, mag, drop_db=3.0):
    """Outermost frequencies where the response is drop_db below its largest sample.

    Note that the default drop is 3.0 dB, not the half-power 3.0103 dB, so the
    band of a single tank comes out about 0.25 % narrower than f0 / Q.
    """
    freq, mag = _response(freq, mag)
    drop = _positive("drop_db", drop_db)
    levels = _db_floor(mag)
    threshold = levels.max() - drop
    above = np.nonzero(levels >= threshold)[0]
    first, last = above[0], above[-1]
    if first == 0:
        raise MeasureError(f"response does not fall by {drop:g} dB below the peak on the low side of the sweep")
    if last == len(mag) - 1:
        raise MeasureError(f"response does not fall by {drop:g} dB below the peak on the high side of the sweep")

    # Interpolate each crossing in dB
    def crossing(outside, inside):
        fraction = (threshold - levels[outside]) / (levels[inside] - levels[outside])
        return float(freq[outside] + fraction * (freq[inside] - freq[outside]))

    return crossing(first - 1, first), crossing(last + 1, last)


def bandwidth(freq, mag, drop_db=3.0):
    """3 dB bandwidth, f_high - f_low."""
    low, high = band_edges(freq, mag, drop_db)
    return high - low


def centre(freq, mag, drop_db=3.0):
    """Middle of the 3 dB band, (f_low + f_high) / 2."""
    low, high = band_edges(freq, mag, drop_db)
    return 0.5 * (low + high)


def ripple_db(freq, mag):
    """Peak-to-valley ripple between the outermost local maxima inside the 3 dB band.

    A single-peaked response has a ripple of exactly 0.0 dB. The top and the
    valley are refined by a parabola in dB so that a coarse sweep does not
    hide part of the ripple.
    """
    low, high = band_edges(freq, mag)
    freq, mag = _response(freq, mag)
    levels = _db_floor(mag)

    # Find local maxima inside the band
    interior = np.arange(1, len(levels) - 1)
    is_max = (levels[interior] > levels[interior - 1]) & (levels[interior] >= levels[interior + 1])
    inside = (freq[interior] >= low) & (freq[interior] <= high)
    maxima = interior[is_max & inside]
    if len(maxima) < 2:
        return 0.0

    # Compare the highest top with the deepest valley
    first, last = maxima[0], maxima[-1]
    top = first + int(np.argmax(levels[first:last + 1]))
    valley = first + int(np.argmin(levels[first:last + 1]))
    return _vertex(freq, levels, top, "max")[1] - _vertex(freq, levels, valley, "min")[1]


# Waveforms

def _waveform(t, v):
    t = as_array("t", t, 2)
    v = as_array("v", v, 2)
    _same_length("t", t, "v", v)
    _increasing("t", t, strict=False)
    if t[-1] <= t[0]:
        raise MeasureError("t spans no time")
    return t, v


def _window(t, v, start, stop, highest):
    """Samples inside [start, stop], with interpolated ends and trapezoid weights."""
    start = as_number("start", start)
    stop = as_number("stop", stop)
    if stop <= start:
        raise MeasureError(f"window stop {stop:g} s is not after start {start:g} s")
    tolerance = 1e-9 * (t[-1] - t[0])
    if start < t[0] - tolerance or stop > t[-1] + tolerance:
        raise MeasureError(
            f"window {start:g} to {stop:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")

    start = max(start, t[0])
    stop = min(stop, t[-1])
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))

    # Refuse data too coarse to follow the fastest tone
    steps = np.diff(times)
    if steps.max() > 1.0 / (8.0 * highest):
        raise MeasureError(
            f"time step up to {steps.max():.3g} s is coarser than 1/8 period at {highest:.4g} Hz "
            "(lower the transient maximum step)")

    weights = np.zeros_like(times)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps
    return times, values, weights


def tones_amplitudes(t, v, freqs, start, stop):
    """Amplitudes of sinusoids of known frequencies in v over [start, stop].

    The fit is made directly on the simulator's own samples without
    resampling, and only the two window ends are interpolated. A constant and
    a cos and sin per tone are fitted by least squares with trapezoid weights,
    so dense stretches of a non-uniform time axis do not count more than
    sparse ones. A sum of the fitted tones is recovered to about 1e-5 on any
    time axis. Another strong tone left out of freqs leaks in slightly on
    uneven steps even over whole periods, so you should list every strong
    tone in the window. Steps longer than 1/8 period of the fastest tone are
    refused.
    """
    t, v = _waveform(t, v)
    freqs = as_array("freqs", freqs)
    if np.any(freqs <= 0):
        raise MeasureError("tone frequencies must be positive")
    if len(np.unique(freqs)) != len(freqs):
        raise MeasureError("tone frequencies must be distinct")
    times, values, weights = _window(t, v, start, stop, freqs.max())
    duration = times[-1] - times[0]
    if duration * freqs.min() < 4.0:
        raise MeasureError(
            f"window of {duration:.3g} s holds {duration * freqs.min():.2f} periods at "
            f"{freqs.min():.4g} Hz, needs at least 4")

    # Require at least one beat period between every pair of tones
    spacing = np.diff(np.sort(freqs))
    if spacing.size and spacing.min() * duration < 1.0:
        raise MeasureError(
            f"tones {spacing.min():.4g} Hz apart cannot be separated in a {duration:.3g} s window "
            "(needs at least one beat period)")

    # Weighted least squares on constant, cos and sin
    columns = [np.ones_like(times)]
    for frequency in freqs:
        phase = 2.0 * np.pi * frequency * (times - times[0])
        columns += [np.cos(phase), np.sin(phase)]
    root = np.sqrt(weights)
    basis = np.column_stack(columns) * root[:, None]
    coefficients, _, rank, singular = np.linalg.lstsq(basis, values * root, rcond=None)
    if rank < basis.shape[1] or singular[-1] < 1e-6 * singular[0]:
        raise MeasureError("tones cannot be separated in this window (too close or too short)")
    return np.hypot(coefficients[1::2], coefficients[2::2])


def tone_amplitude(t, v, freq, start, stop):
    """Amplitude of one sinusoid of known frequency in v over [start, stop]."""
    frequency = _positive("freq", freq)
    return float(tones_amplitudes(t, v, [frequency], start, stop)[0])


def _window_rms(t, v, freq, start, stop):
    times, values, weights = _window(t, v, start, stop, freq)
    duration = times[-1] - times[0]
    if duration * freq < 4.0:
        raise MeasureError(f"window of {duration:.3g} s holds fewer than 4 periods at {freq:.4g} Hz")
    mean = np.sum(weights * values) / duration
    return math.sqrt(np.sum(weights * (values - mean) ** 2) / duration)


def _pair_window(name, window):
    if window is None or isinstance(window, (str, bytes)):
        raise MeasureError(f"{name} window must be (start, stop) in seconds")
    try:
        start, stop = window
    except (TypeError, ValueError):
        raise MeasureError(f"{name} window must be (start, stop) in seconds") from None
    return as_number(f"{name} start", start), as_number(f"{name} stop", stop)


def envelope_decay_db(t, v, freq, early=(50e-9, 100e-9), late=(250e-9, 300e-9), kick_time=0.0):
    """Fall of the ringing from the early to the late window after a kick, in dB.

    Each window is measured by its rms about its own mean, so a DC level does
    not count and both modes of the coupled pair are caught even though they
    ring at slightly different frequencies. The figure is positive when the
    ringing decays and negative when it grows.
    """
    t, v = _waveform(t, v)
    frequency = _positive("freq", freq)
    kick = as_number("kick_time", kick_time)
    early_start, early_stop = _pair_window("early", early)
    late_start, late_stop = _pair_window("late", late)

    early_rms = _window_rms(t, v, frequency, kick + early_start, kick + early_stop)
    late_rms = _window_rms(t, v, frequency, kick + late_start, kick + late_stop)
    if early_rms == 0 or late_rms == 0:
        raise MeasureError("no ringing in one of the windows")
    return 20.0 * math.log10(early_rms / late_rms)


# Sweeps

def _stepped(name, steps, output_name, output):
    steps = as_array(name, steps, 3)
    output = as_array(output_name, output, 3)
    _same_length(name, steps, output_name, output)
    if np.any(steps <= 0) or np.any(output <= 0):
        raise MeasureError(f"{name} and {output_name} must be positive amplitudes")
    _increasing(name, steps)
    return steps, output


def _first_crossing(levels, target):
    below = np.nonzero(levels <= target)[0]
    if len(below) == 0:
        return None
    index = int(below[0])
    return index, (levels[index - 1] - target) / (levels[index - 1] - levels[index])


def compression_point(input_amplitude, output_amplitude, drop_db=1.0):
    """Input and output amplitudes where the gain has fallen drop_db below the small-signal gain.

    The small-signal gain is taken at the smallest input. Expansion before
    compression is allowed, and the first fall through the target counts.
    """
    inputs, outputs = _stepped("input_amplitude", input_amplitude, "output_amplitude", output_amplitude)
    drop = _positive("drop_db", drop_db)
    input_levels = 20.0 * np.log10(inputs)
    gain = 20.0 * np.log10(outputs) - input_levels
    target = gain[0] - drop

    found = _first_crossing(gain, target)
    if found is None:
        raise MeasureError(
            f"gain falls at most {gain[0] - gain.min():.2f} dB over the sweep, "
            f"compression by {drop:g} dB is not bracketed")
    index, fraction = found
    input_level = input_levels[index - 1] + fraction * (input_levels[index] - input_levels[index - 1])
    return float(10.0 ** (input_level / 20.0)), float(10.0 ** ((input_level + target) / 20.0))


def desense_point(blocker_amplitude, wanted_output, drop_db=1.0):
    """Blocker amplitude at which the wanted output has fallen drop_db from its value at the smallest blocker."""
    blockers, wanted = _stepped("blocker_amplitude", blocker_amplitude, "wanted_output", wanted_output)
    drop = _positive("drop_db", drop_db)
    blocker_levels = 20.0 * np.log10(blockers)
    wanted_levels = 20.0 * np.log10(wanted)
    target = wanted_levels[0] - drop

    found = _first_crossing(wanted_levels, target)
    if found is None:
        raise MeasureError(
            f"wanted output falls at most {wanted_levels[0] - wanted_levels.min():.2f} dB, "
            f"desensitization by {drop:g} dB is not bracketed")
    index, fraction = found
    level = blocker_levels[index - 1] + fraction * (blocker_levels[index] - blocker_levels[index - 1])
    return float(10.0 ** (level / 20.0))


# Noise

def integrated_noise(freq, density, f_low, f_high):
    """RMS voltage over [f_low, f_high] from a density in V/sqrt(Hz).

    The squared density is integrated by the trapezoid rule, and it is
    interpolated linearly at band ends that fall between samples.
    """
    freq = as_array("freq", freq, 2)
    density = as_array("density", density, 2)
    _same_length("freq", freq, "density", density)
    _increasing("freq", freq)
    if np.any(density < 0):
        raise MeasureError("density must not be negative")
    low = as_number("f_low", f_low)
    high = as_number("f_high", f_high)
    if high <= low:
        raise MeasureError(f"f_high {high:g} Hz is not above f_low {low:g} Hz")
    if low < freq[0] or high > freq[-1]:
        raise MeasureError(
            f"band {low:g} to {high:g} Hz is not inside the data ({freq[0]:g} to {freq[-1]:g} Hz)")

    power = density ** 2
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(([np.interp(low, freq, power)], power[inside], [np.interp(high, freq, power)]))
    return float(math.sqrt(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))


# Picking and stability

def worst(values, mode):
    """Smallest (mode "min") or largest (mode "max") of several figures."""
    if mode not in ("min", "max"):
        raise MeasureError(f"mode must be 'min' or 'max', got {mode!r}")
    values = as_array("values", values)
    return float(values.min() if mode == "min" else values.max())


def phase_offset(phase_deg, reference_deg):
    """Phase difference in degrees, wrapped to (-180, 180]."""
    difference = (as_number("phase_deg", phase_deg) - as_number("reference_deg", reference_deg)) % 360.0
    return difference - 360.0 if difference > 180.0 else difference


def stable_phase(phase_deg, reference_deg):
    """True when the tank-1 phase lies within 90 degrees of the phase of a code known to be stable.

    For two identical coupled tanks of net conductance G driven by a current,
    Re(Z11) = G (G^2 + B^2 + (w Cc)^2) / |den|^2, so the real part of the
    tank-1 response has the sign of G at every frequency. Referred to the
    phase of a stable code, the tank-1 phase therefore stays within 90 degrees
    while the poles are in the left half plane and moves past 90 degrees when
    G goes negative. An AC magnitude cannot tell +G from -G, because the
    magnitude response of -G is exactly that of +G.
    """
    return bool(abs(phase_offset(phase_deg, reference_deg)) < 90.0)


def coupling_factor(v_tank1, v_tank2):
    """a = |V2 / V1| at the centre, which for two coupled tanks is w Cc / G = kQ."""
    first = as_number("v_tank1", v_tank1, complex_ok=True)
    second = as_number("v_tank2", v_tank2, complex_ok=True)
    if first == 0:
        raise MeasureError("v_tank1 is zero")
    return abs(second) / abs(first)


def value_at(freq, values, at):
    """A complex (or real) response linearly interpolated at frequency at."""
    freq = as_array("freq", freq, 2)
    values = as_array("values", values, 2, complex_ok=True)
    _same_length("freq", freq, "values", values)
    _increasing("freq", freq)
    point = as_number("at", at)
    if point < freq[0] or point > freq[-1]:
        raise MeasureError(f"{point:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    if np.iscomplexobj(values):
        return complex(np.interp(point, freq, values.real), np.interp(point, freq, values.imag))
    return float(np.interp(point, freq, values))
