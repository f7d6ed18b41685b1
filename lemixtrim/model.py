import math

import numpy as np


class ModelError(ValueError):
    pass


def db(ratio):
    if not ratio > 0:
        raise ModelError(f"a gain of {ratio} has no value in dB")
    return 20 * math.log10(ratio)


def output_pole_hz(gain_low, gain_high, f_low, f_high):
    """Pole of |G(f)| = G0 / sqrt(1 + (f/fp)^2) from its magnitude at two frequencies."""
    if not 0 < f_low < f_high:
        raise ModelError(f"frequencies must rise: {f_low} then {f_high}")
    if not gain_low > 0 or not gain_high > 0:
        raise ModelError(f"gains must be positive: {gain_low}, {gain_high}")
    ratio = (gain_low / gain_high) ** 2
    if ratio <= 1:
        raise ModelError(f"the held gain does not fall from {f_low:g} to {f_high:g} Hz")
    square = (f_high ** 2 - ratio * f_low ** 2) / (ratio - 1)
    if square <= 0:
        raise ModelError("the held gain falls faster than one pole allows")
    return math.sqrt(square)


def low_frequency_gain(gain, frequency, pole):
    return gain * math.sqrt(1 + (frequency / pole) ** 2)


def node_time_constant(held_rf, held_if, f_rf, f_if, pole):
    """Time constant of the quad's common-source node in the held core.

    held_rf and held_if are the complex held gains from the gm gates to the output. The output
    pole accounts for all but the excess phase at f_rf, which is taken as the node's own pole.
    """
    low = complex(held_if) * (1 + 1j * f_if / pole)
    expected = low / (1 + 1j * f_rf / pole)
    excess = -math.atan2((held_rf / expected).imag, (held_rf / expected).real)
    if not 0 <= excess < math.pi / 2:
        raise ModelError(f"excess phase of the held core at {f_rf:g} Hz is "
                         f"{math.degrees(excess):.1f} deg, not a lag below 90 deg")
    return math.tan(excess) / (2 * math.pi * f_rf)


def load_resistance(v_without, v_with, current):
    """Output resistance from a known current into one output."""
    if current == 0:
        raise ModelError("the probe current is zero")
    resistance = (v_with - v_without) / current
    if not resistance > 0:
        raise ModelError(f"load resistance read as {resistance:.4g} ohm")
    return resistance


def dac_step_mv(offset_low_code_v, offset_high_code_v):
    """Offset moved by one code, from the differential outputs at two adjacent codes."""
    step = (offset_low_code_v - offset_high_code_v) * 1000
    if not step > 0:
        raise ModelError(f"the dac step reads {step:.4g} mV, so a higher code does not lower "
                         "the offset")
    return step


class Commutation:
    """The held quad's transfer curve against the lo difference at its gates.

    transfer is the small-signal gain from the gm gates to the output and node the gain to the
    quad's common-source nets, both at each held lo difference.
    """

    def __init__(self, difference, transfer, node, hold):
        self.difference = np.asarray(difference, dtype=float)
        self.transfer = np.asarray(transfer, dtype=float)
        self.node = np.asarray(node, dtype=float)
        if not (self.difference.shape == self.transfer.shape == self.node.shape):
            raise ModelError("the sweep's columns differ in length")
        if len(self.difference) < 20:
            raise ModelError(f"the lo sweep has {len(self.difference)} points, too few")
        if np.any(np.diff(self.difference) <= 0):
            raise ModelError("the lo sweep does not rise")
        if not (self.difference[0] < -hold and hold < self.difference[-1]):
            raise ModelError(f"the sweep does not reach the hold of +/-{hold} V")
        if not np.all(np.isfinite(self.transfer)) or not np.all(np.isfinite(self.node)):
            raise ModelError("the sweep holds a value that is not finite")
        self.hold = hold
        self.full = float(np.interp(hold, self.difference, self.transfer))
        if self.full == 0:
            raise ModelError("the held transfer is zero at the hold")

    def steering(self, difference):
        """Transfer normalised to the held value: -1 to +1 across the switching."""
        return np.interp(difference, self.difference, self.transfer) / self.full

    def phases(self, lo_amplitude, points=720):
        if not 0 < lo_amplitude <= self.difference[-1]:
            raise ModelError(f"lo amplitude {lo_amplitude} V is outside the sweep")
        theta = 2 * np.pi * np.arange(points) / points
        return theta, lo_amplitude * np.sin(theta)

    def eta(self, lo_amplitude):
        """Fundamental of the steering under a sine lo, over that of a square wave."""
        theta, lo = self.phases(lo_amplitude)
        fundamental = 2 * np.mean(self.steering(lo) * np.sin(theta))
        return fundamental / (4 / math.pi)

    def slope(self, lo_amplitude):
        """Mean of d(steering)/d(difference) over the lo cycle, per volt."""
        theta, lo = self.phases(lo_amplitude)
        gradient = np.gradient(self.transfer / self.full, self.difference)
        return float(np.mean(np.interp(lo, self.difference, gradient)))

    def node_factor(self, lo_amplitude, node_tau, f_lo, f_rf, points=400, periods=6):
        """Conversion with the common-source node's time constant over conversion without it.

        node_tau is the node's time constant in the held core. Normalised to the gm current,
        the node obeys tau dv/dt + v / node(t) = drive(t), with tau = node_tau / node(hold),
        and the output is transfer(t) / node(t) times v. Each lo period is stepped by backward
        Euler until the response repeats, and the lower sideband of the lo gives the if.
        """
        if node_tau < 0:
            raise ModelError(f"node time constant {node_tau} is negative")
        if np.any(self.node == 0) or np.any(np.sign(self.node) != np.sign(self.node[0])):
            raise ModelError("the gain to the common-source nets crosses zero")
        tau = node_tau / abs(float(np.interp(self.hold, self.difference, self.node)))
        theta, lo = self.phases(lo_amplitude, points)
        node = np.abs(np.interp(lo, self.difference, self.node))
        gain = np.abs(np.interp(lo, self.difference, self.transfer)) / node * \
            np.sign(np.interp(lo, self.difference, self.transfer))

        def converted(tau):
            step = 1 / (f_lo * points)
            rotation = 2j * math.pi * f_rf * tau
            envelope = np.empty(points, dtype=complex)
            value = complex(node[0])
            for _ in range(periods):
                for index in range(points):
                    value = (tau / step * value + 1) / (tau / step + 1 / node[index] + rotation)
                    envelope[index] = value
            return abs(np.mean(gain * envelope * np.exp(1j * theta)))

        return converted(tau) / converted(0.0)


def conversion_gain(k_in, eta, held_gain_if, node_factor=1.0):
    """CG = k_in x (2/pi) x eta x Gm x RL, with the output pole at the if inside held_gain_if."""
    for name, value in (("k_in", k_in), ("eta", eta), ("held gain", held_gain_if),
                        ("node factor", node_factor)):
        if not value > 0:
            raise ModelError(f"{name} must be positive, got {value}")
    return k_in * (2 / math.pi) * eta * held_gain_if * node_factor


def im2_coefficient(cubic, square_cm, slope, draw):
    """Second-order output per gate volt squared of one mismatch draw.

    cubic is the held core's differential a3 and square_cm its common-mode c2 (both in output
    volts). A gm-pair offset turns a3 into a differential a2, which reaches the if through the
    switches' offsets; the common-mode a2 reaches it through the load and switch mismatch.
    """
    differential = -3 * cubic * draw["gm_offset_v"]
    return (-differential * slope * (draw["switch_p_v"] + draw["switch_n_v"]) / 2
            - square_cm * slope * (draw["switch_p_v"] - draw["switch_n_v"])
            + square_cm * (draw["load_p"] - draw["load_n"]))


def iip2_dbm(conversion, k_in, im2, reference_ohms=100.0):
    """Input IP2 of the differential pin voltage, as power across reference_ohms.

    A draw with no second-order output has no intercept: it returns infinity, which callers
    report as unbounded.
    """
    if not conversion > 0 or not k_in > 0:
        raise ModelError(f"conversion {conversion} and k_in {k_in} must be positive")
    if im2 == 0:
        return math.inf
    amplitude = conversion / (abs(im2) * k_in ** 2)
    return 10 * math.log10(amplitude ** 2 / (2 * reference_ohms) / 1e-3)


def untrimmed_offset_v(nominal_v, load_drop_v, slope, draw):
    """Output offset of one draw at midscale: load mismatch and switch offsets."""
    return (nominal_v - load_drop_v * (draw["load_p"] - draw["load_n"])
            + load_drop_v * slope * (draw["switch_p_v"] - draw["switch_n_v"]))
