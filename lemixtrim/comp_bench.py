import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lemixtrim import noise_bench
from lemixtrim.command import ROOT, bench_main, kit_cell_library
from lemixtrim.model import ModelError
from lemixtrim.model_bench import BenchError
from lemixtrim.noise_post import NoiseError
from lemixtrim.devices import NetlistError, read_subcircuits
from lemixtrim.search import MeasurementError
from lemixtrim.session import Session
from lemixtrim.tones import MeasurementError as RecordError
from lemixtrim.tones import bandwidth, read_wrdata

FIXTURE = ROOT / "bench" / "comp_fixture.spice"
CELL = "lemixtrim_comp"

# the mixer's output dc, from the operating point of the mixer bench's deck
OUTPUT_DC_V = {"tt": 1.36, "ss": 1.14, "ff": 1.59}

# strobes as the fixture's clock source draws them
PERIOD_S = 60e-9
FIRST_STROBE_S = 50e-9
STROBE_S = 10e-9
STROBES = 3
MAX_STEP = "50p"

SPAN_V = 25e-3
RESOLUTION_V = 5e-6
OVERDRIVE_V = 0.5e-3
CIN_HZ = 10e6
SWEEP = "dec 20 1k 10g"

# noise slower than about 1 mhz holds through a whole calibration (0.86 us), so both passes
# read it alike and it cancels with the offset
NOISE_LOW_HZ = 1e6
NOISE_HIGH_HZ = 10e9
NOISE_SWEEP = f"dec 20 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}"

SOURCE_RESISTORS = ("xrsp1", "xrsp2", "xrsn1", "xrsn2")
GROUPS = ("switch", "preamp", "ktc", "source")

# a decision must sit this close to a rail when it is read
LOGIC_MARGIN = 0.1
# noise that no named part explains may be at most this share of the total, in power
UNNAMED_NOISE = 0.01


# measurement

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def bisect_trip(decide, low, high, resolution, rising=True):
    """The input at which decide() toggles, to within resolution.

    decide(input) is True where the output is high. With rising, the output must be low at
    low and high at high; otherwise the other way round.
    """
    low = _finite("low", low)
    high = _finite("high", high)
    resolution = _finite("resolution", resolution)
    if not low < high:
        raise MeasurementError(f"bisection needs low < high, got {low:g} and {high:g}")
    if resolution <= 0:
        raise MeasurementError(f"bisection needs a positive resolution, got {resolution:g}")

    def decided(value):
        answer = decide(value)
        if not isinstance(answer, (bool, np.bool_)):
            raise MeasurementError(f"decision at {value:g} is not a boolean: {answer!r}")
        return bool(answer)

    at_low, at_high = decided(low), decided(high)
    if at_low == at_high:
        level = "high" if at_low else "low"
        raise MeasurementError(f"output is {level} at both {low:g} and {high:g}, no trip between")
    if at_high != rising:
        expected = "low to high" if rising else "high to low"
        raise MeasurementError(f"output goes the wrong way between {low:g} and {high:g}, "
                               f"expected {expected}")

    while high - low > resolution:
        middle = (low + high) / 2
        if decided(middle) == at_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("a waveform needs two or more times, one value each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("a waveform holds a time or value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform times must rise")
    return time, values


def _within(time, *instants):
    for instant in instants:
        _finite("time", instant)
        if not time[0] <= instant <= time[-1]:
            raise MeasurementError(f"{instant:g} s is outside the record, "
                                   f"{time[0]:g} to {time[-1]:g} s")


def crossing_time(time, values, level, after, rising=True):
    """First time after `after` at which values cross level in the given direction."""
    time, values = _waveform(time, values)
    level = _finite("level", level)
    _within(time, after)

    start = int(np.searchsorted(time, after, side="right")) - 1
    above = values[start:] > level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    for index in found + start:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        instant = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        if instant >= after:
            return float(instant)
    direction = "rising" if rising else "falling"
    raise MeasurementError(f"no {direction} crossing of {level:g} after {after:g} s")


def window_average(time, values, start, stop):
    """Mean of a waveform over [start, stop], trapezoids between its points."""
    time, values = _waveform(time, values)
    _within(time, start, stop)
    if not start < stop:
        raise MeasurementError(f"averaging window {start:g} to {stop:g} s is empty")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points))
    return float(area / (stop - start))


def disturbance(time, values, start, stop):
    """Largest departure from the value at start over [start, stop], and the one left at stop."""
    time, values = _waveform(time, values)
    _within(time, start, stop)
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values) - np.interp(start, time, values)
    return float(np.max(np.abs(samples))), float(abs(samples[-1]))


def band_integral(frequency, density):
    """Integral of a density over frequency, each segment taken as a power of frequency."""
    frequency, density = _waveform(frequency, density)
    if frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive")
    if np.any(density < 0):
        raise MeasurementError("a power density must not be negative")

    total = 0.0
    for f0, f1, s0, s1 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s0 == 0 or s1 == 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        ratio = f1 / f0
        power = math.log(s1 / s0) / math.log(ratio) + 1
        if abs(power) < 1e-9:
            total += s0 * f0 * math.log(ratio)
        else:
            total += s0 * f0 * (ratio ** power - 1) / power
    return total


def noise_share_uv(density_nv, frequency_hz, transfer, gain, low_hz=NOISE_LOW_HZ):
    """Rms at a decision, in uV, of a white differential density (nV/sqrt(Hz)) at the inputs.

    transfer is the magnitude from the differential input to the low-pass outputs at each
    frequency_hz, and gain the preamp's differential gain that refers it back to the input.
    """
    density_nv = _finite("density", density_nv)
    gain = _finite("gain", gain)
    if density_nv < 0 or gain <= 0:
        raise MeasurementError(f"density {density_nv:g} and gain {gain:g} must be positive")
    frequency, transfer = _waveform(frequency_hz, transfer)
    band = frequency >= low_hz
    if np.count_nonzero(band) < 2:
        raise MeasurementError(f"the transfer has fewer than two points above {low_hz:g} Hz")

    power = band_integral(frequency[band], (density_nv * 1e-9 * transfer[band]) ** 2)
    return math.sqrt(power) / gain * 1e6


def read_noise_totals(path):
    """Integrated output noise of each part, as ngspice prints the noise2 plot, in V rms."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not equals or not name or not math.isfinite(number_value) or number_value < 0:
            raise MeasurementError(f"{path}:{number}: unparsed noise line {line.strip()!r}")
        if name.startswith("onoise_total"):
            totals[name] = number_value
    if "onoise_total" not in totals:
        raise MeasurementError(f"{path}: no onoise_total")
    return totals


def noise_parts(totals):
    """Each noise part's device path and rms, without the sub-sources that ngspice also lists."""
    names = [name for name in totals if name != "onoise_total"]
    parts = {}
    for name in names:
        if any(name != other and name.startswith((other + ".", other + "_")) for other in names):
            continue
        path = name[len("onoise_total"):]
        for prefix in (".m.", "_r.", "_"):
            if path.startswith(prefix):
                path = path[len(prefix):]
                break
        parts[path] = totals[name]
    return parts


def comp_groups(netlist, cell=CELL):
    """The noise group of each instance of the comparator, from its nets.

    Switches are the MOSFETs with a channel on INP or INN, the loads are its resistors, and
    every other MOSFET is counted with the preamp.
    """
    subcircuits = read_subcircuits(netlist)
    if cell not in subcircuits:
        raise NetlistError(f"{netlist}: no subcircuit {cell}")
    ports, instances = subcircuits[cell]
    if len(ports) != 9:
        raise NetlistError(f"{cell} has {len(ports)} ports, not 9")
    inputs = {ports[3], ports[4]}

    groups = {}
    for instance, nets, child in instances:
        if re.match(r"sky130_fd_pr__[np]fet", child):
            if len(nets) != 4:
                raise NetlistError(f"{cell}.{instance}: a MOSFET needs 4 nets, has {len(nets)}")
            groups[instance] = "switch" if {nets[0], nets[2]} & inputs else "preamp"
        elif child.startswith("sky130_fd_pr__res"):
            groups[instance] = "ktc"
    for group in ("switch", "preamp", "ktc"):
        if group not in groups.values():
            raise NetlistError(f"{cell}: no {group} device found")
    return groups


def noise_shares(totals, groups, dut="xdut", bias="xbias", sources=SOURCE_RESISTORS):
    """Output rms of each group in V, from the integrated noise of every part.

    The comparator's parts go to their group, the bias block's to the preamp and the bench's
    source resistors to the source. What no group holds must stay a small part of the total.
    """
    power = dict.fromkeys(GROUPS, 0.0)
    unnamed = 0.0
    for path, rms in noise_parts(totals).items():
        top, _, rest = path.partition(".")
        if top == dut:
            instance = rest.split(".")[0]
            if instance not in groups:
                raise MeasurementError(f"noise part {path} is no instance of the comparator")
            power[groups[instance]] += rms ** 2
        elif top == bias:
            power["preamp"] += rms ** 2
        elif top in sources:
            power["source"] += rms ** 2
        else:
            unnamed += rms ** 2

    total = totals["onoise_total"]
    summed = math.sqrt(sum(power.values()) + unnamed)
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise MeasurementError(f"noise parts add up to {summed:g} V, not the total {total:g} V")
    if unnamed > UNNAMED_NOISE * total ** 2:
        raise MeasurementError(f"{math.sqrt(unnamed):g} V of the {total:g} V of output noise "
                               "comes from no named part")
    return {group: math.sqrt(value) for group, value in power.items()}


# deck and runs

def build_deck(header, netlist, cells, output_dc, fixture=FIXTURE):
    """The comparator and the bias block in the bench fixture; the header sets vdd."""
    includes = [Path(path).resolve() for path in (header, netlist, cells)]
    lines = [
        "lemixtrim comparator",
        *(f'.include "{path}"' for path in includes),
        f".param vcm={output_dc:g} vdiff=0",
        f'.include "{Path(fixture).resolve()}"',
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, session, folder, output_dc):
        self.session = session
        self.folder = Path(folder).resolve()
        self.output_dc = output_dc
        self.count = 0
        session.run(["set wr_singlescale", "set wr_vecnames"])
        values = session.run(["op", "let supply_v = v(vcomp)", "print supply_v"], ["supply_v"])
        self.vdd = values["supply_v"]

    def set_inputs(self, difference, swap=False, enable=True, steps=()):
        """Input difference, control levels, and differential steps (time, volts) on top."""
        waveform = ["0", "0"]
        level = 0.0
        for instant, step in steps:
            waveform += [f"{instant:.6g}", f"{level / 2:.9g}", f"{instant + 100e-12:.6g}",
                         f"{(level + step) / 2:.9g}"]
            level += step
        waveform += ["1", f"{level / 2:.9g}"]
        plus = " ".join(waveform)
        minus = " ".join(word if index % 2 == 0 else f"{-float(word):.9g}"
                         for index, word in enumerate(waveform))
        self.session.run([
            f"alter vemfp dc={self.output_dc + difference / 2:.12g}",
            f"alter vemfn dc={self.output_dc - difference / 2:.12g}",
            f"alter @vacp[pwl] = [ {plus} ]",
            f"alter @vacn[pwl] = [ {minus} ]",
            f"alter vswap dc={self.vdd if swap else 0:g}",
            f"alter vcen dc={self.vdd if enable else 0:g}",
        ])

    def transient(self, stop, vectors):
        self.count += 1
        path = self.folder / f"comp_tran_{self.count}.txt"
        names = " ".join(vectors)
        self.session.run(["destroy all", f"save {names}", f"tran 20p {stop:g} 0 {MAX_STEP}",
                          f"wrdata {path} {names}"])
        try:
            return read_wrdata(path)
        except RecordError as error:
            raise MeasurementError(str(error)) from None

    def decide(self, difference, swap):
        """COMP at the end of the last of a few strobes, high as True."""
        self.set_inputs(difference, swap)
        ends = [FIRST_STROBE_S + index * PERIOD_S + STROBE_S - 0.5e-9 for index in range(STROBES)]
        stop = FIRST_STROBE_S + (STROBES - 1) * PERIOD_S + STROBE_S
        commands = ["destroy all", "save v(comp)", f"tran 20p {stop:g} 0 {MAX_STEP}"]
        commands += [f"meas tran comp_{index} find v(comp) at={end:.6g}"
                     for index, end in enumerate(ends)]
        values = self.session.run(commands, [f"comp_{index}" for index in range(STROBES)])
        last = values[f"comp_{STROBES - 1}"]
        if LOGIC_MARGIN * self.vdd < last < (1 - LOGIC_MARGIN) * self.vdd:
            raise MeasurementError(f"COMP at {last:.3f} V after a strobe at {difference * 1e3:g} mV")
        return last > self.vdd / 2

    def trip(self, swap):
        # with swap the exchange inverts the sense, so COMP rises as the input falls
        return bisect_trip(lambda difference: self.decide(difference, swap),
                           -SPAN_V, SPAN_V, RESOLUTION_V, rising=not swap)

    def delay(self, trip):
        """CLK to COMP, rising and falling, with the input 0.5 mV past the trip either way."""
        rise = FIRST_STROBE_S + PERIOD_S
        fall = rise + PERIOD_S
        steps = ((rise - 50e-9, 2 * OVERDRIVE_V), (fall - 50e-9, -2 * OVERDRIVE_V))
        self.set_inputs(trip - OVERDRIVE_V, steps=steps)
        record = self.transient(fall + STROBE_S, ["v(clk)", "v(comp)"])
        time, clk, comp = record["time"], record["v(clk)"], record["v(comp)"]

        half = self.vdd / 2
        if np.interp(rise - 1e-9, time, comp) > half:
            raise MeasurementError("COMP is high after the first strobe below the trip")
        delays = []
        for strobe, rising in ((rise, True), (fall, False)):
            edge = crossing_time(time, clk, half, strobe - 1e-9, rising=True)
            delays.append(crossing_time(time, comp, half, edge, rising=rising) - edge)
        return max(delays)

    def strobe_period(self, difference, enable=True):
        """Kickback at the pins and the comparator's supply over the first strobe's period."""
        self.set_inputs(difference, enable=enable)
        stop = FIRST_STROBE_S + PERIOD_S
        record = self.transient(stop, ["v(inp)", "v(inn)", "i(vcomp)", "v(comp)"])
        time = record["time"]
        if not enable and np.max(record["v(comp)"]) > LOGIC_MARGIN * self.vdd:
            raise MeasurementError("COMP rises while CEN is low")
        kick, left = disturbance(time, record["v(inp)"] - record["v(inn)"],
                                 FIRST_STROBE_S - 0.1e-9, stop - 0.1e-9)
        supply = -window_average(time, record["i(vcomp)"], FIRST_STROBE_S, stop)
        return kick, left, supply

    def transfer(self):
        """AC sweep with CLK low and SWAP low: the pins and the emfs to the low-pass outputs."""
        self.set_inputs(0.0)
        path = self.folder / "comp_transfer.txt"
        self.session.run([
            "destroy all",
            "alter vacp acmag=0.5", "alter vacp acphase=0",
            "alter vacn acmag=0.5", "alter vacn acphase=180",
            f"ac {SWEEP}",
            "let preamp = v(xdut.op)-v(xdut.on)",
            "let pins_mag = mag(preamp/(v(inp)-v(inn)))",
            "let pins_real = real(preamp/(v(inp)-v(inn)))",
            "let emf_mag = mag(preamp/(v(emfp_ac)-v(emfn_ac)))",
            f"wrdata {path} pins_mag pins_real emf_mag",
            "alter vacp acmag=0", "alter vacn acmag=0",
        ])
        return read_table(path, "frequency", ("pins_mag", "pins_real", "emf_mag"))

    def capacitance(self, swap):
        """Each pin's input capacitance in fF at CIN_HZ, CLK low, the other pin's emf quiet."""
        self.set_inputs(0.0, swap)
        found = {}
        for pin, driven in (("inp", "vacp"), ("inn", "vacn")):
            name = f"cin_{pin}_ff"
            found[pin] = self.session.run([
                "destroy all",
                f"alter {driven} acmag=1", f"alter {driven} acphase=0",
                f"ac lin 1 {CIN_HZ:g} {CIN_HZ:g}",
                f"let {name} = imag(i(vprobe{pin[-1]})/v({pin}))/(2*pi*{CIN_HZ:g})*1e15",
                f"print {name}",
                f"alter {driven} acmag=0",
            ], [name])[name]
        return found

    def noise(self, groups):
        """Output noise at the low-pass outputs of each group, CLK low and SWAP low, in V rms."""
        self.set_inputs(0.0)
        path = self.folder / "comp_noise.txt"
        self.session.run([
            "destroy all",
            f"noise v(xdut.op, xdut.on) vacp {NOISE_SWEEP} 1",
            f"print all > {path}",
        ])
        return noise_shares(read_noise_totals(path), groups)


def read_table(path, scale, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasurementError(f"{path}: {len(rows)} lines, not a sweep")
    header = [name.lower() for name in rows[0]]
    if header[0] != scale:
        raise MeasurementError(f"{path}: first column is {rows[0][0]!r}, not {scale}")
    if any(len(row) != len(header) for row in rows[1:]):
        raise MeasurementError(f"{path}: rows do not match the {len(header)} columns of the header")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    found = {}
    for name in (scale, *columns):
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}")
        found[name] = data[:, header.index(name)]
    return found


def preamp_figures(sweep):
    """Differential gain at the sweep's first point and the low-pass's time constant."""
    frequency = sweep["frequency"]
    gain = sweep["pins_mag"][0]
    if not sweep["pins_real"][0] > 0:
        raise MeasurementError("the preamp's outputs move against the input with SWAP low")
    corner, beyond = bandwidth(frequency, 20 * np.log10(sweep["pins_mag"]))
    if beyond:
        raise MeasurementError("the low-pass's -3 dB point lies past the sweep")
    return gain, 1 / (2 * math.pi * corner)


def write_deck(header, netlist, folder, corner, cells):
    """The bench's deck in the run folder, and the comparator's devices by noise group."""
    if corner not in OUTPUT_DC_V:
        raise MeasurementError(f"no output dc for corner {corner!r}; "
                               f"known: {', '.join(OUTPUT_DC_V)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "comp.cir"
    deck.write_text(build_deck(header, netlist, cells, OUTPUT_DC_V[corner]))
    return deck, comp_groups(netlist)


def run(header, netlist, folder, corner, cells, ngspice="ngspice"):
    deck, groups = write_deck(header, netlist, folder, corner, cells)
    folder = Path(folder)

    with Session(deck, ngspice, log=folder / "comp.log") as session:
        bench = Bench(session, folder, OUTPUT_DC_V[corner])

        # small signal
        gain, lowpass = preamp_figures(bench.transfer())
        capacitance = [*bench.capacitance(swap=False).values(),
                       *bench.capacitance(swap=True).values()]
        shares = bench.noise(groups)

        # trip points
        trip_a = bench.trip(swap=False)
        trip_b = bench.trip(swap=True)

        # timing, kickback and supply
        delay = bench.delay(trip_a)
        periods = [bench.strobe_period(trip_a + sign * OVERDRIVE_V) for sign in (1, -1)]
        _, _, supply_off = bench.strobe_period(trip_a, enable=False)

    referred = {group: value / gain * 1e6 for group, value in shares.items()}
    own = math.sqrt(sum(referred[group] ** 2 for group in ("switch", "preamp", "ktc")))
    return {
        "comp_trip_a_mv": trip_a * 1e3,
        "comp_trip_b_mv": trip_b * 1e3,
        "comp_offset_mv": (trip_b - trip_a) / 2 * 1e3,
        "comp_residual_mv": (trip_a + trip_b) / 2 * 1e3,
        "comp_delay_ns": delay * 1e9,
        "comp_supply_on_ua": max(period[2] for period in periods) * 1e6,
        "comp_supply_off_ua": supply_off * 1e6,
        "comp_cin_ff": max(capacitance),
        "comp_kickback_mv": max(period[0] for period in periods) * 1e3,
        "comp_kickback_left_uv": max(period[1] for period in periods) * 1e6,
        "comp_gain": gain,
        "comp_lowpass_ns": lowpass * 1e9,
        "comp_noise_uv": own,
        "comp_noise_switch_uv": referred["switch"],
        "comp_noise_preamp_uv": referred["preamp"],
        "comp_noise_ktc_uv": referred["ktc"],
        "comp_noise_source_uv": referred["source"],
    }


def decision_noise(header, netlist, folder, corner, cells, top, temp_c, ngspice="ngspice"):
    """The comparator's own noise shares and the running mixer's, at a decision.

    The mixer's share is the one noise method's white output noise, from a run of the noise
    bench's own, through this bench's transfer from the source emfs, whose 1.1 kohm and 0.5 pF
    stand in for the outputs' pole.
    """
    deck, groups = write_deck(header, netlist, folder, corner, cells)
    folder = Path(folder)
    with Session(deck, ngspice, log=folder / "comp.log") as session:
        bench = Bench(session, folder, OUTPUT_DC_V[corner])
        sweep = bench.transfer()
        gain, _ = preamp_figures(sweep)
        shares = bench.noise(groups)

    mixer = noise_bench.run(header, netlist, folder / "mixer_noise", top=top, temp_c=temp_c,
                            ngspice=ngspice)
    density = mixer["output_noise_nv"]
    referred = {group: value / gain * 1e6 for group, value in shares.items()}
    referred["mixer"] = noise_share_uv(density, sweep["frequency"], sweep["emf_mag"], gain)
    own = math.sqrt(sum(referred[group] ** 2 for group in ("switch", "preamp", "ktc")))
    return {
        "comp_noise_uv": own,
        "comp_noise_switch_uv": referred["switch"],
        "comp_noise_preamp_uv": referred["preamp"],
        "comp_noise_ktc_uv": referred["ktc"],
        "comp_noise_mixer_uv": referred["mixer"],
        "mixer_output_noise_nv": density,
        "decision_noise_uv": math.hypot(own, referred["mixer"]),
    }


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python3 -m lemixtrim.comp_bench",
        description="Trip points in both exchange states, delay, supply, input capacitance, "
        "kickback, gain and the noise estimate of the trim comparator.",
    )
    parser.add_argument("--decision-noise", action="store_true",
                        help="only the noise at a decision, with the running mixer's share from "
                        "a noise-bench run of this bench's own")

    def simulate(header, netlist, folder, args):
        try:
            if args.decision_noise:
                return decision_noise(header, netlist, folder, environ.get("SIGNOFF_CORNER", ""),
                                      kit_cell_library(environ), args.top,
                                      float(environ.get("SIGNOFF_TEMP", "27")))
            return run(header, netlist, folder, environ.get("SIGNOFF_CORNER", ""),
                       kit_cell_library(environ))
        except (RecordError, ModelError, BenchError, NoiseError) as error:
            raise MeasurementError(str(error)) from None

    return bench_main(parser, simulate, argv, environ)


if __name__ == "__main__":
    sys.exit(main())
