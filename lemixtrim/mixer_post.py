import math
import os
import sys
from pathlib import Path

from lemixtrim.tones import MeasurementError, bandwidth, last_window, read_wrdata, resample, tone_amplitude

LO_HZ = 2.4e9
IF_MHZ = (10, 30, 70, 150, 310, 630)
SETTLE_S = 50e-9
WINDOW_S = 100e-9
GRID_POINTS = 20000
RF_FLOOR_V = 1e-6
OUT_FLOOR_V = 1e-9
RECORD_NAME = "mixer.txt"


def windowed(path):
    """The differential output and rf pins on a uniform grid over the record's last window."""
    record = read_wrdata(path)
    time = record["time"]
    out = record["v(outp)"] - record["v(outn)"]
    rf = record["v(rfp)"] - record["v(rfn)"]

    top = LO_HZ + max(IF_MHZ) * 1e6
    try:
        start, stop = last_window(time, WINDOW_S, top, settle=SETTLE_S)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    out_grid, step = resample(time, out, start, stop, GRID_POINTS)
    rf_grid, _ = resample(time, rf, start, stop, GRID_POINTS)
    return out_grid, rf_grid, step


def emf_conversion(path, emf_amplitude, if_mhz=IF_MHZ[0]):
    """Output at the if per volt of the rf source's differential emf, from the same record."""
    if not emf_amplitude > 0:
        raise MeasurementError(f"rf emf amplitude of {emf_amplitude} V")
    out_grid, _, step = windowed(path)
    out_amplitude = tone_amplitude(out_grid, if_mhz * 1e6, step)
    if out_amplitude < OUT_FLOOR_V:
        raise MeasurementError(f"{path}: no output tone at {if_mhz} MHz"
                               f" ({out_amplitude:.3g} V, below {OUT_FLOOR_V:g} V)")
    return out_amplitude / emf_amplitude


def measure(path):
    out_grid, rf_grid, step = windowed(path)

    # conversion gain per tone
    figures = {}
    gains = []
    for if_mhz in IF_MHZ:
        rf_hz = LO_HZ + if_mhz * 1e6
        rf_amplitude = tone_amplitude(rf_grid, rf_hz, step)
        if rf_amplitude < RF_FLOOR_V:
            raise MeasurementError(
                f"{path}: rf tone at {rf_hz / 1e6:g} MHz is absent"
                f" ({rf_amplitude:.3g} V, below {RF_FLOOR_V:g} V)"
            )
        out_amplitude = tone_amplitude(out_grid, if_mhz * 1e6, step)
        if out_amplitude < OUT_FLOOR_V:
            raise MeasurementError(
                f"{path}: no output tone at {if_mhz} MHz"
                f" ({out_amplitude:.3g} V, below {OUT_FLOOR_V:g} V)"
            )
        gain = 20 * math.log10(out_amplitude / rf_amplitude)
        gains.append(gain)
        figures[f"cg_{if_mhz}mhz_db"] = gain
    figures["cg_db"] = gains[0]

    bw, lower_bound = bandwidth(IF_MHZ, gains)
    figures["bw_mhz"] = bw
    figures["bw_mhz_is_lower_bound"] = int(lower_bound)
    return figures


def record_path(argv):
    if argv:
        return Path(argv[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set and no record path was given")
    return Path(folder) / RECORD_NAME


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        figures = measure(record_path(argv))
    except MeasurementError as error:
        print(f"mixer_post: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if name == "bw_mhz_is_lower_bound":
            print(f"{name} = {value}")
        elif name == "bw_mhz":
            print(f"{name} = {value:.2f}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
