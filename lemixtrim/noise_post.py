import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
GAMMA = 1.0
LO_PEAK_DIFFERENTIAL_V = 0.6
SOURCE_OHMS = 100.0

# the held run at the if and at a frequency where flicker noise has fallen tenfold
IF_HZ = 10e6
HIGH_HZ = 100e6

FILES = {
    "noise_op.txt": ("vcmrf", "vcmlo", "load_drop_v", "core_current_a"),
    "noise_rf.txt": ("k_gate_rf",),
    "noise_if.txt": ("gain_held", "k_gate_if"),
    "noise_high.txt": ("gain_held_high",),
    "noise_out.txt": ("onoise_if",),
    "noise_out_high.txt": ("onoise_high",),
    "noise_lo.txt": ("k_gate_lo",),
    "noise_dac.txt": ("dac_noise_if",),
    "noise_dac_high.txt": ("dac_noise_high",),
    "noise_pair.txt": ("pair_noise_if",),
    "noise_pair_high.txt": ("pair_noise_high",),
}

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def read_values(path, names):
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise NoiseError(f"{path}:{number}: unparsed line {line.strip()!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{path}:{number}: not a number {match.group(2)!r}")
            if not math.isfinite(value):
                raise NoiseError(f"{path}:{number}: {match.group(1)} is {value}")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError(f"{path}: no value for {', '.join(missing)}")
    return values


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


def switch_flicker_noise(load_drop_v, steering_slope, pair_flicker):
    """Output noise at the if of both pairs' flicker, which moves the lo's crossings.

    A pair's gate-referred voltage reaches the output as a switch offset does, through the
    steering slope and the load drop, and the two pairs add in power.
    """
    return 2 * (load_drop_v * steering_slope) ** 2 * pair_flicker


def switching_noise(kt, pair_current, lo_peak_v, load_ohms):
    """Output noise of both switching pairs, 16 kT gamma I / (pi A) each, into the load."""
    return 2 * 16 * kt * GAMMA * pair_current / (math.pi * lo_peak_v) * load_ohms ** 2


def estimate(values, temp_c):
    """DSB noise figure of the switching mixer from a held-quad .noise run."""
    kt = BOLTZMANN * (temp_c + 273.15)
    for name in ("gain_held", "gain_held_high", "k_gate_if", "k_gate_rf", "onoise_if",
                 "onoise_high", "core_current_a", "load_drop_v", "k_gate_lo", "dac_noise_if",
                 "dac_noise_high", "pair_noise_if", "pair_noise_high"):
        if values[name] <= 0:
            raise NoiseError(f"{name} must be positive, got {values[name]}")

    # held gain from the gm gates, and the source noise it carries
    gain_gate = values["gain_held"] / values["k_gate_if"]
    white, flicker = split_flicker(values["onoise_if"] ** 2, values["onoise_high"] ** 2,
                                   values["gain_held"], values["gain_held_high"])
    source_held = values["gain_held"] ** 2 * 4 * kt * SOURCE_OHMS
    device = white - source_held
    if device < 0:
        raise NoiseError("white output noise is below the source's share")

    # both sidebands of the source reach the output through the commutation
    source_mixed = 2 * (2 / math.pi) ** 2 * (gain_gate * values["k_gate_rf"]) ** 2 * 4 * kt * SOURCE_OHMS

    pair_current = values["core_current_a"] / 2
    lo_gate_v = LO_PEAK_DIFFERENTIAL_V * values["k_gate_lo"]
    switches = switching_noise(kt, pair_current, lo_gate_v, values["load_drop_v"] / pair_current)

    # the dac's white noise is in the held run's white part already, its flicker is not
    dac_total = values["dac_noise_if"] ** 2
    dac_flicker = excess_flicker(dac_total, values["dac_noise_high"] ** 2)

    # a sine lo of peak a at the gates steers with a mean slope of 2/(pi a)
    _, pair_flicker = split_flicker(values["pair_noise_if"] ** 2,
                                    values["pair_noise_high"] ** 2, 1.0, 1.0)
    switch_flicker = switch_flicker_noise(values["load_drop_v"], 2 / (math.pi * lo_gate_v),
                                          pair_flicker)

    # the quad moves the transconductor's and the tails' flicker to the lo, so the held run's
    # flicker is left out and only the held figure keeps it
    total = source_mixed + device + switches + dac_flicker + switch_flicker
    return {
        "nf_dsb_db": 10 * math.log10(total / source_mixed),
        "nf_dsb_held_db": 10 * math.log10((total - dac_flicker + flicker) / source_mixed),
        "noise_device_share": device / total,
        "noise_switch_share": switches / total,
        "noise_switch_flicker_share": switch_flicker / total,
        "noise_dac_share": dac_total / total,
        "noise_dac_flicker_share": dac_flicker / total,
        "noise_source_share": source_mixed / total,
        "noise_flicker_held_share": flicker / (white + flicker),
        "lo_gate_v": lo_gate_v,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP", "27")
    try:
        if not folder:
            raise NoiseError("no run folder: give one or set SIGNOFF_DIR")
        values = {}
        for name, wanted in FILES.items():
            values.update(read_values(os.path.join(folder, name), wanted))
        figures = estimate(values, float(temp))
    except (NoiseError, ValueError) as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("nf_is_estimate = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
