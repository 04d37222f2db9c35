# Waveform measurement library

import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run_folder(argv=None):
    argv = sys.argv if argv is None else argv
    if len(argv) > 1:
        folder = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("no run folder: give it as an argument or in SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def temperature_kelvin():
    text = os.environ.get("SIGNOFF_TEMP", "").strip()
    if not text:
        return 300.15
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP={text!r} is not a number")
    if not math.isfinite(celsius):
        raise MeasureError(f"SIGNOFF_TEMP={text!r} is not finite")
    return celsius + 273.15


def read_table(folder, name, columns, prefix=None, minimum_rows=4):
    """Read an ngspice wrdata file into a dict of arrays keyed by column name."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasureError(f"{name}: file missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{name}: file is empty")

    # parse header and rows
    header = lines[0]
    if len(set(header)) != len(header):
        raise MeasureError(f"{name}: repeated column name in header {header}")
    rows = lines[1:]
    if len(rows) < minimum_rows:
        raise MeasureError(f"{name}: only {len(rows)} data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{name}: line {number} has {len(row)} fields, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{name}: garbled number ({error})")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name}: non-finite value")

    # pick the wanted columns
    wanted = list(columns)
    if prefix is not None:
        extra = [column for column in header if column.startswith(prefix)]
        if not extra:
            raise MeasureError(f"{name}: no column starting with {prefix}")
        wanted += extra
    table = {}
    for column in wanted:
        if column not in header:
            raise MeasureError(f"{name}: column {column} missing (header {' '.join(header)})")
        table[column] = data[:, header.index(column)]

    # check the scale
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{name}: first column {header[0]} is not monotonic")
    if scale[-1] <= scale[0]:
        raise MeasureError(f"{name}: first column {header[0]} spans no range")
    return table


def crossings(time, signal, level, rising=True):
    """Return crossing times through level and the index of the first sample after each."""
    if rising:
        found = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        found = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    before = signal[found]
    after = signal[found + 1]
    fraction = (level - before) / (after - before)
    times = time[found] + fraction * (time[found + 1] - time[found])
    return times, found + 1


def last_half(time):
    return time[0] + 0.5 * (time[-1] - time[0]), time[-1]


def rising_in_window(time, signal, level, start, stop):
    times, indices = crossings(time, signal, level)
    keep = (times >= start) & (times <= stop)
    return times[keep], indices[keep]


def frequency(time, signal, start, stop, level=0.0, what="signal"):
    """Count whole cycles between the first and last rising crossing in the window."""
    times, _ = rising_in_window(time, signal, level, start, stop)
    if len(times) < 2:
        raise MeasureError(f"{what}: fewer than two rising crossings in {start*1e9:.3f}..{stop*1e9:.3f} ns")
    return (len(times) - 1) / (times[-1] - times[0])


def cycle_swings(time, signal, start, stop, level=0.0):
    """Return the peak-to-peak of every whole cycle in the window, with its start and end."""
    times, indices = rising_in_window(time, signal, level, start, stop)
    if len(times) < 2:
        return np.array([]), times[:-1], times[1:]
    segment = signal[indices[0]:indices[-1]]
    offsets = indices[:-1] - indices[0]
    highs = np.maximum.reduceat(segment, offsets)
    lows = np.minimum.reduceat(segment, offsets)
    return highs - lows, times[:-1], times[1:]


def peak_to_peak(time, signal, start, stop):
    """Return the mean cycle peak-to-peak, or the window span without a whole cycle."""
    swings, _, _ = cycle_swings(time, signal, start, stop)
    if len(swings):
        return float(np.mean(swings))
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no samples in the measurement window")
    return float(np.ptp(signal[inside]))


def amplitude(time, signal, start, stop):
    return 0.5 * peak_to_peak(time, signal, start, stop)


def time_average(time, values, start, stop):
    """Take the trapezoidal mean over [start, stop], interpolating at both ends."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def band_union(intervals, target):
    """Merge intervals that overlap or touch and return the one containing target."""
    ordered = sorted((min(pair), max(pair)) for pair in intervals)
    merged = []
    for low, high in ordered:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return low, high
    raise MeasureError(f"no contiguous band union contains {target} (merged {merged})")


def main(measure):
    """Run a measurement and print its figures only when every one of them was made."""
    script = os.path.basename(sys.argv[0])
    try:
        figures = measure(run_folder())
        for name, value in figures:
            if not math.isfinite(float(value)):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {float(value):.9g}")
