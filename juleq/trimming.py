"""Filter trim shared by the benches"""

import math
import sys

import numpy as np

from . import circuit, measure, trim

TUNING_QCODE = 0
# The MIM corner moves the bandwidth by about 10 %, so a slow corner can need a code past 1 dB of ripple to stay
# under 20 MHz. The trim allows up to 1.75 dB only where 1 dB leaves the bandwidth more than 1.5 MHz from 18 MHz.
RIPPLE_LIMITS_DB = (1.0, 1.75)
BANDWIDTH = 18e6
BANDWIDTH_SLACK = 1.5e6
RETUNES = 3


def say(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    """Print one figure for the sign-off command. A figure that is not a finite number is an error."""
    if value is None or not math.isfinite(value):
        raise measure.MeasureError(f"{name} could not be measured")
    print(f"{name} = {value:.6g}", flush=True)


def trimmed(setup, filt, decay_check="short", target=850e6):
    """Codes for the target centre and 18 MHz: frequency at the tuning code, Q, frequency again at that Q, then a kick.

    A decay_check of None leaves the kick out."""
    for ripple in RIPPLE_LIMITS_DB:
        try:
            first = trim.trim(filt.respond, target=target, tuning_qcode=TUNING_QCODE, max_ripple_db=ripple, log=say)
            first = settle(filt, first, target, ripple)
        except trim.TrimError as error:
            if ripple == RIPPLE_LIMITS_DB[-1]:
                raise
            say(f"trim: no code at {ripple} dB of ripple ({error})")
            continue
        if abs(first.bandwidth - BANDWIDTH) <= BANDWIDTH_SLACK:
            break
        say(f"trim: {first.bandwidth / 1e6:.2f} MHz at {ripple} dB of ripple")
    if decay_check is None:
        final = trim.trim(filt.respond, target=target, tuning_qcode=first.qcode, max_ripple_db=ripple, log=say)
        say(f"trim: fcode {final.fcode} qcode {final.qcode} centre {final.centre / 1e6:.2f} MHz "
            f"bandwidth {final.bandwidth / 1e6:.2f} MHz, no kick")
        return final, None
    decays = {}

    def confirm(fcode, qcode):
        centre = filt_centre(filt, fcode, qcode)
        decays[(fcode, qcode)] = circuit.decay(setup, fcode, qcode, centre, f"kick_q{qcode}", decay_check == "long")
        say(f"kick at fcode {fcode} qcode {qcode}: envelope falls {decays[(fcode, qcode)]:.1f} dB")
        return decays[(fcode, qcode)] > (10.0 if decay_check == "long" else 3.0)

    final = trim.trim(filt.respond, confirm=confirm, target=target, tuning_qcode=first.qcode,
                      max_ripple_db=ripple, log=say)
    say(f"trim: fcode {final.fcode} qcode {final.qcode} centre {final.centre / 1e6:.2f} MHz "
        f"bandwidth {final.bandwidth / 1e6:.2f} MHz ripple {final.ripple:.2f} dB coupling {final.coupling:.2f}")
    return final, decays.get((final.fcode, final.qcode))


def settle(filt, result, target, ripple):
    """Find the frequency code again at the last Q code, and the Q code at that frequency code, until neither moves."""
    for _ in range(RETUNES):
        again = trim.trim(filt.respond, target=target, tuning_qcode=result.qcode, max_ripple_db=ripple, log=say)
        if (again.fcode, again.qcode) == (result.fcode, result.qcode):
            return again
        result = again
    say(f"trim: codes still moving after {RETUNES} passes, kept fcode {result.fcode} qcode {result.qcode}")
    return result


def filt_centre(filt, fcode, qcode):
    response = filt.respond(fcode, qcode)
    return measure.centre(response.freq, np.abs(response.out))


def report_trim(result):
    figure("fcode", result.fcode)
    figure("qcode", result.qcode)
    figure("centre_mhz", result.centre / 1e6)
