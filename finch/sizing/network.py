"""Small-signal nodal analysis of many circuits of one topology at once, over frequency."""

import numpy as np

from finch import FinchError


class Network:
    """Conductance and capacitance matrices of a batch of circuits that share their node list.

    Known nodes (rails, sources) hold given AC voltages, and the others are solved for. Every stamp takes
    arrays over the batch, so one call to solve covers every circuit and frequency.
    """

    def __init__(self, count, unknown, known):
        self.count = count
        self.unknown = list(unknown)
        self.known = list(known)
        names = self.unknown + self.known
        if len(set(names)) != len(names):
            raise FinchError("a node is named twice")
        self.index = {name: k for k, name in enumerate(names)}
        size = len(names)
        self.g = np.zeros((count, size, size))
        self.c = np.zeros((count, size, size))

    def _pair(self, matrix, a, b, value):
        i, j = self.index[a], self.index[b]
        value = np.broadcast_to(np.asarray(value, dtype=float), (self.count,))
        matrix[:, i, i] += value
        matrix[:, j, j] += value
        matrix[:, i, j] -= value
        matrix[:, j, i] -= value

    def conductance(self, a, b, value):
        self._pair(self.g, a, b, value)

    def capacitance(self, a, b, value):
        self._pair(self.c, a, b, value)

    def transconductance(self, out_plus, out_minus, control_plus, control_minus, value):
        """A current gm (v(control_plus) - v(control_minus)) from out_plus to out_minus through the element."""
        value = np.broadcast_to(np.asarray(value, dtype=float), (self.count,))
        for out, sign_out in ((out_plus, 1.0), (out_minus, -1.0)):
            for control, sign_control in ((control_plus, 1.0), (control_minus, -1.0)):
                self.g[:, self.index[out], self.index[control]] += sign_out * sign_control * value

    def mosfet(self, drain, gate, source, bulk, small):
        """A MOSFET from its small-signal figures: gm, gds, gmb and the gate, drain and bulk capacitances.

        The drain current (drain to source) is gm vgs + gds vds + gmb vbs for either polarity, when the
        figures are magnitudes.
        """
        self.transconductance(drain, source, gate, source, small["gm"])
        self.transconductance(drain, source, bulk, source, small["gmb"])
        self.conductance(drain, source, small["gds"])
        self.capacitance(gate, source, small["cgs"])
        self.capacitance(gate, drain, small["cgd"])
        self.capacitance(gate, bulk, small["cgb"])
        self.capacitance(drain, bulk, small["cdb"])

    def solve(self, frequencies, known, injected=None):
        """Node voltages of the unknown nodes at every frequency, shape (count, frequencies, unknown).

        known maps each known node to its AC voltage, a number or an array over the batch, and injected maps
        unknown nodes to AC currents driven into them.
        """
        n = len(self.unknown)
        for name in known:
            if name not in self.known:
                raise FinchError(f"{name} is not a known node of the network")
        for name in injected or {}:
            if name not in self.unknown:
                raise FinchError(f"a current can only be injected into an unknown node, not {name}")
        values = np.zeros((self.count, len(self.known)), dtype=complex)
        for name in self.known:
            values[:, self.index[name] - n] = np.broadcast_to(np.asarray(known.get(name, 0.0)), (self.count,))
        g_uu, g_uk = self.g[:, :n, :n], self.g[:, :n, n:]
        c_uu, c_uk = self.c[:, :n, :n], self.c[:, :n, n:]
        result = np.empty((self.count, len(frequencies), n), dtype=complex)
        for k, frequency in enumerate(frequencies):
            omega = 2j * np.pi * frequency
            matrix = g_uu + omega * c_uu
            right = -np.einsum("cij,cj->ci", g_uk + omega * c_uk, values)
            for name, current in (injected or {}).items():
                right[:, self.index[name]] += np.broadcast_to(np.asarray(current), (self.count,))
            try:
                result[:, k, :] = np.linalg.solve(matrix, right[..., None])[..., 0]
            except np.linalg.LinAlgError:
                raise FinchError(f"the small-signal network is singular at {frequency:.3g} Hz") from None
        return result

    def voltage(self, solution, name):
        return solution[:, :, self.index[name]]


def crossover(frequencies, gain):
    """Unity-gain frequency and phase margin of each row of a loop gain, from log-linear interpolation.

    The loop gain is the return ratio, positive and real at low frequency for negative feedback. The phase
    margin is 180 degrees plus its phase where its magnitude first falls through one; NaN where it never
    does inside the frequencies.
    """
    gain = np.atleast_2d(gain)
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain), axis=1))
    # a phase that starts near a whole turn from zero is brought back to it
    phase -= 360.0 * np.round(phase[:, :1] / 360.0)
    below = magnitude < 0
    first = np.argmax(below, axis=1)
    found = below.any(axis=1) & ~below[:, 0]
    rows = np.arange(gain.shape[0])
    k = np.maximum(first, 1)
    low, high = magnitude[rows, k - 1], magnitude[rows, k]
    fraction = np.where(high < low, low / (low - high), 0.0)
    logf = np.log10(frequencies)
    ugf = 10 ** (logf[k - 1] + fraction * (logf[k] - logf[k - 1]))
    margin = 180.0 + phase[rows, k - 1] + fraction * (phase[rows, k] - phase[rows, k - 1])
    return np.where(found, ugf, np.nan), np.where(found, margin, np.nan)


def at(frequencies, values, frequency):
    """Each row of a complex response at one frequency, interpolated in log frequency on magnitude and phase."""
    values = np.atleast_2d(values)
    logf = np.log10(frequencies)
    target = np.log10(frequency)
    if not logf[0] <= target <= logf[-1]:
        raise FinchError(f"{frequency:g} Hz is outside the analysis frequencies")
    k = min(max(int(np.searchsorted(logf, target)) , 1), logf.size - 1)
    fraction = (target - logf[k - 1]) / (logf[k] - logf[k - 1])
    magnitude = np.log(np.abs(values[:, k - 1])) * (1 - fraction) + np.log(np.abs(values[:, k])) * fraction
    phase = np.unwrap(np.angle(values[:, k - 1:k + 1]), axis=1)
    return np.exp(magnitude + 1j * (phase[:, 0] * (1 - fraction) + phase[:, 1] * fraction))


def gain_margin(frequencies, gain):
    """Gain margin in dB of each row of a return ratio: -20 log10 of its magnitude where its phase first falls
    through -180 degrees, interpolated in phase; infinite where it never does inside the frequencies, NaN where
    it starts below.
    """
    gain = np.atleast_2d(gain)
    phase = np.degrees(np.unwrap(np.angle(gain), axis=1))
    phase -= 360.0 * np.round(phase[:, :1] / 360.0)
    magnitude = np.log10(np.abs(gain))
    below = phase <= -180.0
    first = np.argmax(below, axis=1)
    found = below.any(axis=1) & ~below[:, 0]
    rows = np.arange(gain.shape[0])
    k = np.maximum(first, 1)
    low, high = phase[rows, k - 1], phase[rows, k]
    fraction = np.where(high < low, (low + 180.0) / (low - high), 0.0)
    crossing = magnitude[rows, k - 1] + fraction * (magnitude[rows, k] - magnitude[rows, k - 1])
    return np.where(found, -20.0 * crossing, np.where(below[:, 0], np.nan, np.inf))
