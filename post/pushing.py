# Supply pushing

import glob
import os
import re

import measure

COLUMNS = ("time", "tank_p", "tank_n")


def run(folder):
    # find the supply points
    supplies = {}
    for path in glob.glob(os.path.join(folder, "push_*.txt")):
        match = re.fullmatch(r"push_(\d+)\.txt", os.path.basename(path))
        if match:
            supplies[int(match.group(1))] = os.path.basename(path)
    if len(supplies) < 2:
        raise measure.MeasureError(f"need two push_<mV>.txt records, found {len(supplies)}")
    low, high = min(supplies), max(supplies)
    measure.progress(f"pushing: comparing {low} mV with {high} mV in {folder}")

    # measure both ends
    frequencies = {}
    for millivolts in (low, high):
        table = measure.read_table(folder, supplies[millivolts], COLUMNS)
        time = table["time"]
        start, stop = measure.last_half(time)
        tank = table["tank_p"] - table["tank_n"]
        frequencies[millivolts] = measure.frequency(time, tank, start, stop, what=supplies[millivolts])

    slope = abs(frequencies[high] - frequencies[low]) / ((high - low) / 1e3)
    return [
        ("mhz_per_v", slope / 1e6),
        (f"f_{low}", frequencies[low] / 1e9),
        (f"f_{high}", frequencies[high] / 1e9),
    ]


if __name__ == "__main__":
    measure.main(run)
