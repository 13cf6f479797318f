"""Analytic filter models for the tests."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Import the package from the working tree
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from juleq.trim import Response  # noqa: E402


@dataclass
class CoupledTanks:
    """Two identical parallel tanks coupled by Cc, driven by a 1 A current into tank 1.

    All values are differential. The net conductance of each tank is the loss
    conductance minus the Q array conductance, G_neg = g_base + qcode * g_step,
    so it goes negative above some code and the pair then oscillates.
    """

    inductance: float = 7.0e-9
    base_capacitance: float = 4.58e-12
    capacitance_step: float = 0.0111e-12
    coupling_capacitance: float = 0.0775e-12
    loss: float = 3.7e-3
    g_base: float = 2.675e-3
    g_step: float = 0.0256e-3
    start: float = 600e6
    stop: float = 1100e6
    points: int = 2001

    def capacitance(self, fcode):
        return self.base_capacitance + fcode * self.capacitance_step

    def conductance(self, qcode):
        return self.loss - (self.g_base + qcode * self.g_step)

    def frequencies(self):
        return np.linspace(self.start, self.stop, self.points)

    def resonance(self, fcode):
        return 1.0 / (2 * math.pi * math.sqrt(self.inductance * (self.capacitance(fcode) + self.coupling_capacitance)))

    def impedances(self, freq, fcode, qcode):
        """Z11 and Z21 from the admittance matrix [[Y, -jwCc], [-jwCc, Y]]."""
        omega = 2 * np.pi * np.asarray(freq, dtype=float)
        coupling = 1j * omega * self.coupling_capacitance
        admittance = (self.conductance(qcode) + 1j * omega * self.capacitance(fcode)
                      + 1.0 / (1j * omega * self.inductance) + coupling)
        determinant = admittance ** 2 - coupling ** 2
        return admittance / determinant, coupling / determinant

    def respond(self, fcode, qcode):
        freq = self.frequencies()
        z11, z21 = self.impedances(freq, fcode, qcode)
        return Response(freq=freq, out=z21, tank1=z11, tank2=z21)


# Two-pole and single-tuned responses

def two_pole(freq, centre, quality, coupling):
    """Narrowband coupled pair 1 / |(1 + jx)^2 + a^2| with x = 2 Q (f - f0) / f0."""
    x = 2.0 * quality * (np.asarray(freq, dtype=float) - centre) / centre
    return 1.0 / np.abs((1 + 1j * x) ** 2 + coupling ** 2)


def two_pole_bandwidth(centre, quality, coupling):
    """Exact 3 dB bandwidth of two_pole."""
    if coupling >= 1:
        x = math.sqrt(coupling ** 2 + 2 * coupling - 1)
    else:
        x = math.sqrt(coupling ** 2 - 1 + math.sqrt(2 * (1 + coupling ** 4)))
    return x * centre / quality


def two_pole_ripple(coupling):
    """Peak-to-valley ripple of two_pole in dB."""
    return 20 * math.log10((1 + coupling ** 2) / (2 * coupling)) if coupling >= 1 else 0.0


def single_tuned(freq, centre, quality):
    """Parallel tank 1 / |1 + jQ (f/f0 - f0/f)|, whose 3 dB bandwidth is exactly f0 / Q."""
    ratio = np.asarray(freq, dtype=float) / centre
    return 1.0 / np.abs(1 + 1j * quality * (ratio - 1 / ratio))


def single_tuned_centre(centre, quality):
    """Arithmetic middle of the 3 dB edges of single_tuned."""
    return centre * math.sqrt(1 + 1 / (4 * quality ** 2))


# Limiter

def limiter(amplitude, limit):
    """Unity-gain tanh limiter, out = A tanh(in / A)."""
    return limit * np.tanh(np.asarray(amplitude, dtype=float) / limit)


def limiter_compression(limit, drop_db=1.0):
    """Input and output of the limiter where its gain has fallen drop_db, by bisection."""
    target = 10 ** (-drop_db / 20)
    low, high = 1e-6, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if math.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    ratio = 0.5 * (low + high)
    return ratio * limit, math.tanh(ratio) * limit
