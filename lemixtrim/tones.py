import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class Record:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data

    def __getitem__(self, name):
        key = self.find(name)
        if key is None:
            raise MeasurementError(
                f"{self.path}: no column {name!r}; the header has {' '.join(self.names)}"
            )
        return self.data[:, self.names.index(key)]

    def find(self, name):
        bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        for key in (name, f"v({bare})", bare):
            if key in self.names:
                return key
        return None

    def __len__(self):
        return self.data.shape[0]


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    _, names = lines[0]
    if any(NUMBER.fullmatch(name) for name in names):
        raise MeasurementError(f"{path}: line 1 is not a header of vector names (set wr_vecnames)")
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, not time (set wr_singlescale)")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names in the header: {' '.join(names)}")

    # rows
    pattern = re.compile(r"\s+".join([NUMBER.pattern] * len(names)))
    for number, fields in lines[1:]:
        if pattern.fullmatch(" ".join(fields)):
            continue
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}"
            )
        for name, field in zip(names, fields):
            if NOT_FINITE.fullmatch(field):
                raise MeasurementError(f"{path}:{number}: {name} is {field}")
            if not NUMBER.fullmatch(field):
                raise MeasurementError(f"{path}:{number}: cannot parse {field!r} in column {name}")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header but no data rows")
    data = np.array([fields for _, fields in lines[1:]], dtype=float)
    if not np.all(np.isfinite(data)):
        index = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasurementError(f"{path}:{lines[index + 1][0]}: value out of floating point range")

    # a second run appended to the file restarts the scale
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        number = lines[backwards[0] + 2][0]
        raise MeasurementError(f"{path}:{number}: time goes backwards (more than one run in the file?)")

    return Record(path, names, data)


def last_window(time, span, top_frequency, settle=0.0, points_per_period=5):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasurementError(f"record has {time.size} time points")

    # length
    needed = settle + span
    covered = time[-1] - time[0]
    if covered < needed * (1 - 1e-9):
        raise MeasurementError(
            f"record covers {covered * 1e9:.3f} ns, needs {needed * 1e9:.3f} ns"
            f" ({settle * 1e9:g} ns settle and a {span * 1e9:g} ns window)"
        )
    stop = time[-1]
    start = stop - span

    # density
    inside = np.count_nonzero((time >= start) & (time <= stop))
    wanted = math.ceil(points_per_period * top_frequency * span)
    if inside < wanted:
        raise MeasurementError(
            f"{inside} time points in the window, need {wanted}"
            f" ({points_per_period} per period at {top_frequency / 1e6:g} MHz)"
        )
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    widest = float(np.max(np.diff(time[first:])))
    if widest > 1 / (points_per_period * top_frequency):
        raise MeasurementError(
            f"time step of {widest * 1e12:.1f} ps in the window, longer than 1/{points_per_period}"
            f" of a period at {top_frequency / 1e6:g} MHz"
        )

    return start, stop


def resample(time, values, start, stop, points=20000):
    step = (stop - start) / points
    grid = start + step * np.arange(points)
    return np.interp(grid, time, values), step


def tone_amplitude(samples, frequency, step):
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 2 or not np.all(np.isfinite(samples)):
        raise MeasurementError(f"no usable samples for the tone at {frequency / 1e6:g} MHz")

    # the single bin only rejects dc and the other tones on whole periods
    cycles = frequency * step * count
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6:
        raise MeasurementError(
            f"{frequency / 1e6:g} MHz makes {cycles:.6f} periods in the window, not a whole number"
        )
    if 2 * whole >= count:
        raise MeasurementError(f"{frequency / 1e6:g} MHz is above half the sample rate")

    phase = 2 * np.pi * whole * np.arange(count) / count
    return 2 / count * abs(np.dot(samples, np.exp(-1j * phase)))


def bandwidth(frequencies, gains_db, drop_db=3.0):
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains_db.shape or frequencies.size < 2:
        raise MeasurementError("bandwidth needs two or more frequencies, one gain each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains_db))):
        raise MeasurementError("bandwidth given a gain or frequency that is not a number")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("bandwidth needs positive frequencies in rising order")

    # first crossing below the reference tone, interpolated on a log axis
    target = gains_db[0] - drop_db
    for index in range(1, frequencies.size):
        if gains_db[index] <= target:
            low, high = index - 1, index
            fraction = (gains_db[low] - target) / (gains_db[low] - gains_db[high])
            span = math.log10(frequencies[high]) - math.log10(frequencies[low])
            return 10 ** (math.log10(frequencies[low]) + fraction * span), False

    return float(frequencies[-1]), True
