"""One noise method for the noise bench and the model.

Both benches run the same held-quad .noise runs and hand them to dsb_noise, which sums the DSB
noise figure by three rules:

- the source converts as the transistors convert: the caller gives its conversion from the
  source's emf to the IF (the noise bench from a transient, the model from its own gain);
- noise that enters before the quad (the transconductor, its tails and degeneration) reaches the
  IF folded from every harmonic k of the LO through the commutation p(t), |c_k|^2 each, weighted
  by the common-source nets' filter |H(k f_LO)|^2; the quad held at phases of the LO cycle gives
  p(t), and the same runs give the switching pairs' own noise at their crossings;
- noise that enters after the quad (the loads, Rcm, the DAC) adds at the output as it is.

The flicker terms that reach the IF without commutation (the DAC's, and the switching pairs'
through the steering slope) are added as they are; the quad moves the transconductor's and the
tails' flicker to the LO, so the held runs' flicker is left out.
"""
import math

import numpy as np

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 100.0

# the held runs at the if and at a frequency where flicker noise has fallen tenfold
IF_HZ = 10e6
HIGH_HZ = 100e6

# held phases at the midpoints of a quarter of the lo cycle; symmetry gives the rest
PHASES = 24


class NoiseError(Exception):
    pass


def split_flicker(output_if, output_high, gain_if, gain_high, f_if=IF_HZ, f_high=HIGH_HZ):
    """White and flicker parts of the output noise at f_if, in V^2/Hz.

    The output noise is taken as |G(f)|^2 (W + F/f), where G is the held gain, which carries
    the output pole. Two frequencies give W and F without naming any device.
    """
    if not 0 < f_if < f_high:
        raise NoiseError(f"frequencies must rise: {f_if} then {f_high}")
    high = output_high * (gain_if / gain_high) ** 2
    white = (high * f_high - output_if * f_if) / (f_high - f_if)
    flicker = output_if - white
    if white <= 0:
        raise NoiseError(f"white part of the output noise is not positive ({white:.3g} V^2/Hz)")
    if flicker < 0:
        raise NoiseError(f"noise rises with frequency: {output_if:.3g} at {f_if:g} Hz, "
                         f"{high:.3g} V^2/Hz referred from {f_high:g} Hz")
    return white, flicker


def excess_flicker(spectrum_if, spectrum_high, f_if=IF_HZ, f_high=HIGH_HZ):
    """Flicker at f_if of a spectrum with no pole, from its fall between the two frequencies.

    A spectrum that does not fall, such as the dac's, whose switch gates couple their drivers'
    white noise into the outputs, has no flicker above its floor and gives zero.
    """
    if not 0 < f_if < f_high:
        raise NoiseError(f"frequencies must rise: {f_if} then {f_high}")
    return max(0.0, (spectrum_if - spectrum_high) * f_high / (f_high - f_if))


def quarter_phases(count=PHASES):
    """Lo phases at the midpoints of a quarter cycle, 0 at a crossing and pi/2 at the peak."""
    if count < 2:
        raise NoiseError(f"{count} phases are too few for a quarter of the lo cycle")
    return (np.arange(count) + 0.5) * (math.pi / 2) / count


def full_cycle(quarter):
    """A quarter cycle of the commutation extended by its symmetry: p(pi - t) = p(t) and
    p(t + pi) = -p(t), on the uniform grid of midpoints over the whole cycle."""
    quarter = np.asarray(quarter, dtype=float)
    half = np.concatenate([quarter, quarter[::-1]])
    return np.concatenate([half, -half])


def harmonics(quarter):
    """{k: |c_k|^2} of the commutation over k = 1, 3, 5, ..., both signs of k summed."""
    cycle = full_cycle(quarter)
    count = len(cycle)
    theta = 2 * math.pi * (np.arange(count) + 0.5) / count
    found = {}
    for k in range(1, count // 2, 2):
        coefficient = np.mean(cycle * np.exp(-1j * k * theta))
        found[k] = 2 * abs(coefficient) ** 2
    return found


def node_filter(frequency, node_tau):
    """|H(f)|^2 of the common-source nets, one pole with their held time constant."""
    if node_tau < 0:
        raise NoiseError(f"node time constant {node_tau} is negative")
    return 1 / (1 + (2 * math.pi * frequency * node_tau) ** 2)


def fold_factor(quarter, f_lo, node_tau, source_weight=lambda frequency: 1.0):
    """Sum over the lo's harmonics of |c_k|^2 |H(k f_LO)|^2 S(k f_LO)/S(0).

    A square wave with no filter gives 1, the mean of p^2, by Parseval.
    """
    return sum(power * node_filter(k * f_lo, node_tau) * source_weight(k * f_lo)
               for k, power in harmonics(quarter).items())


def steering_slope(quarter, lo_peak_v):
    """Mean over the lo cycle of dp/dv, per volt, from the held phases."""
    if not lo_peak_v > 0:
        raise NoiseError(f"lo amplitude at the gates of {lo_peak_v} V")
    theta = quarter_phases(len(quarter))
    difference = lo_peak_v * np.sin(theta)
    return float(np.mean(np.gradient(np.asarray(quarter, dtype=float), difference)))


def switch_flicker_noise(load_drop_v, steering_slope, pair_flicker):
    """Output noise at the if of both pairs' flicker, which moves the lo's crossings.

    A pair's gate-referred voltage reaches the output as a switch offset does, through the
    steering slope and the load drop, and the two pairs add in power.
    """
    return 2 * (load_drop_v * steering_slope) ** 2 * pair_flicker


def dsb_noise(held, source_conversion, temp_c):
    """DSB noise figure at the if, and each term's share, by the three rules of this module.

    held holds, all referred to the if at the differential output:
      p:            the commutation at the quarter_phases, held transfer over that at the peak
      white:        the white output noise with the quad held at each of those phases, V^2/Hz
      white_peak:   the same with the quad held at the lo's peak
      source_held:  the source's share of white_peak
      post_white:   white noise that enters after the quad: the loads and Rcm (4kT Re Zdd)
                    and the dac's white part
      f_lo, node_tau: the lo and the common-source nets' time constant, held
      dac_flicker, switch_flicker: flicker that reaches the if without commutation
    source_conversion is the output at the if per volt of source emf at either sideband.
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    p = np.asarray(held["p"], dtype=float)
    white = np.asarray(held["white"], dtype=float)
    if p.shape != white.shape or len(p) < 2:
        raise NoiseError(f"{len(p)} commutation values against {len(white)} noise values")
    if not np.all(np.isfinite(p)) or not np.all(np.isfinite(white)):
        raise NoiseError("a held phase gave a value that is not finite")
    if not source_conversion > 0:
        raise NoiseError(f"source conversion {source_conversion} must be positive")
    for name in ("white_peak", "source_held", "post_white", "dac_flicker", "switch_flicker"):
        if not held[name] >= 0:
            raise NoiseError(f"{name} must not be negative, got {held[name]}")

    # rule 1: both sidebands of the source, as the transistors convert them
    source = 2 * source_conversion ** 2 * 4 * kt * SOURCE_OHMS

    # rule 2: before the quad, folded through the commutation and the common-source filter;
    # the source's own noise at the lo's harmonics beyond the first is the mixer's too
    device = held["white_peak"] - held["post_white"] - held["source_held"]
    if device < 0:
        raise NoiseError("the held white noise is below its parts after the quad and the source")
    fold = fold_factor(p, held["f_lo"], held["node_tau"])
    first = harmonics(p)[1] * node_filter(held["f_lo"], held["node_tau"])
    before = device * fold + held["source_held"] * (fold - first)

    # the switching pairs' own noise: what each held phase adds to the commutated rest
    before_peak = held["white_peak"] - held["post_white"]
    crossings = float(np.mean(white - held["post_white"] - p ** 2 * before_peak))
    if crossings < 0:
        raise NoiseError(f"the held phases give the switching pairs {crossings:.3g} V^2/Hz, "
                         "less than nothing")

    # rule 3: after the quad, as it is
    after = held["post_white"]
    flicker = held["dac_flicker"] + held["switch_flicker"]
    total = source + before + crossings + after + flicker
    # the same sum with no filter at the common-source nets, for comparison
    power = float(np.mean(p ** 2))
    unfiltered = device * power + held["source_held"] * (power - harmonics(p)[1])
    quasi_static = total - before + unfiltered
    return {
        "nf_dsb_db": 10 * math.log10(total / source),
        "nf_quasi_static_db": 10 * math.log10(quasi_static / source),
        "noise_source_share": source / total,
        "noise_before_quad_share": before / total,
        "noise_switch_share": crossings / total,
        "noise_after_quad_share": after / total,
        "noise_dac_flicker_share": held["dac_flicker"] / total,
        "noise_switch_flicker_share": held["switch_flicker"] / total,
        "fold_factor": fold,
        "commutation_power": power,
        "output_noise_nv": math.sqrt(total) * 1e9,
    }
