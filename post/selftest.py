# Self-test count check

import numpy as np

import measure

COLUMNS = ("time", "ref_clk", "clk_div", "gate_retimed", "scan_out", "scan_valid")
WORD_BITS = 12
REPORTED_WINDOW = 3
MINIMUM_PAIRS = 4


def high_intervals(time, signal, level):
    rises, _ = measure.crossings(time, signal, level)
    falls, _ = measure.crossings(time, signal, level, rising=False)
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            intervals.append((rise, later[0]))
    return intervals


def scan_words(time, table, level):
    # sample scan_out on ref_clk falling edges while scan_valid is high
    samples, _ = measure.crossings(time, table["ref_clk"], level, rising=False)
    valid = np.interp(samples, time, table["scan_valid"]) > level
    bits = (np.interp(samples, time, table["scan_out"]) > level).astype(int)

    # split into bursts of consecutive valid samples
    words = []
    burst = []
    for index in range(len(samples) + 1):
        if index < len(samples) and valid[index]:
            burst.append(bits[index])
            continue
        if not burst:
            continue
        at_end = index == len(samples)
        if len(burst) % WORD_BITS and not at_end:
            raise measure.MeasureError(f"selftest: scan burst of {len(burst)} bits is not whole {WORD_BITS}-bit words")
        for first in range(0, len(burst) - WORD_BITS + 1, WORD_BITS):
            word = 0
            for bit in burst[first:first + WORD_BITS]:
                word = 2 * word + int(bit)
            words.append(word)
        burst = []
    return words


def run(folder):
    measure.progress(f"selftest: measuring selftest.txt in {folder}")
    table = measure.read_table(folder, "selftest.txt", COLUMNS)
    time = table["time"]
    level = 0.5 * float(np.max(table["ref_clk"]))
    if level <= 0:
        raise measure.MeasureError("selftest: ref_clk never rises")

    # count clk_div edges inside each gate window
    clock = table["clk_div"]
    edges, _ = measure.crossings(time, clock, 0.5 * float(np.max(clock)))
    windows = high_intervals(time, table["gate_retimed"], level)
    counts = [int(np.sum((edges > rise) & (edges <= fall))) for rise, fall in windows]

    # pair windows with scan words
    words = scan_words(time, table, level)
    pairs = min(len(counts), len(words))
    measure.progress(f"selftest: {len(counts)} gate windows, {len(words)} scan words")
    if pairs < MINIMUM_PAIRS:
        raise measure.MeasureError(f"selftest: only {pairs} window and word pairs, need {MINIMUM_PAIRS}")
    for index in range(pairs):
        measure.progress(f"selftest: window {index} edges {counts[index]} word {words[index]}")

    return [
        ("count", words[REPORTED_WINDOW]),
        ("edges", counts[REPORTED_WINDOW]),
        ("count_error", max(abs(words[index] - counts[index]) for index in range(pairs))),
        ("windows", pairs),
    ]


if __name__ == "__main__":
    measure.main(run)
