# Start-up figures

import numpy as np

import measure

CODES = (0, 7)
COLUMNS = ("time", "tank_p", "tank_n", "en", "bias_tail")
SETTLED_FRACTION = 0.9
FINAL_FRACTION = 0.1
DEAD_AMPLITUDE_V = 0.05
SETTLED_DRIFT = 0.005


def measure_code(folder, code):
    table = measure.read_table(folder, f"startup_{code}.txt", COLUMNS)
    time = table["time"]
    tank = table["tank_p"] - table["tank_n"]

    # find the enable edge
    enable = table["en"]
    if enable[-1] <= 0:
        raise measure.MeasureError(f"startup_{code}: en does not end high")
    edges, _ = measure.crossings(time, enable, 0.5 * enable[-1])
    if not len(edges):
        raise measure.MeasureError(f"startup_{code}: no rising en edge")
    edge = edges[0]

    # take cycle amplitudes after the edge
    swings, begins, ends = measure.cycle_swings(time, tank, edge, time[-1])
    if not len(swings):
        raise measure.MeasureError(f"startup_{code}: no whole cycle after the en edge")
    peaks = 0.5 * swings
    centres = 0.5 * (begins + ends)

    # average the last tenth for the final amplitude
    span = FINAL_FRACTION * (time[-1] - time[0])
    last = begins >= time[-1] - span
    before = (begins >= time[-1] - 2.0 * span) & ~last
    if not np.any(last) or not np.any(before):
        raise measure.MeasureError(f"startup_{code}: no whole cycle in one of the last two tenths of the record")
    final = float(np.mean(peaks[last]))
    if final < DEAD_AMPLITUDE_V:
        raise measure.MeasureError(f"startup_{code}: final amplitude {final:.4f} V, no oscillation")

    # A record that ends while the amplitude still moves has no final amplitude.
    drift = final / float(np.mean(peaks[before])) - 1.0
    if abs(drift) > SETTLED_DRIFT:
        raise measure.MeasureError(
            f"startup_{code}: the amplitude moves {100 * drift:+.2f}% over the last tenth of the record, "
            f"more than {100 * SETTLED_DRIFT:.1f}%, so the record ends before it settles")

    # settle after the last cycle below the threshold
    low = np.nonzero(peaks < SETTLED_FRACTION * final)[0]
    first_settled = low[-1] + 1 if len(low) else 0
    if first_settled >= len(peaks):
        raise measure.MeasureError(f"startup_{code}: amplitude still below 90% at the end of the record")
    settle = centres[first_settled] - edge

    # compare the tail gate with its value at the edge
    after = time >= edge
    reference = float(np.interp(edge, time, table["bias_tail"]))
    droop = float(np.max(np.abs(table["bias_tail"][after] - reference)))
    if reference <= 0:
        raise measure.MeasureError(f"startup_{code}: the tail gate sits at {reference:.4f} V at the en edge")

    # The filter is still taking the tail gate back over the last tenth.
    offset = measure.time_average(time, table["bias_tail"], time[-1] - span, time[-1]) - reference
    measure.progress(f"startup: code {code}: settled {settle * 1e9:.2f} ns after the edge, final {final:.4f} V, "
                     f"tail gate {reference:.4f} V moved {droop * 1e3:.4f} mV ({100 * droop / reference:.4f}%), "
                     f"{offset * 1e3:+.4f} mV off at the end")
    return settle, final, droop, droop / reference, offset


def run(folder):
    measure.progress(f"startup: measuring codes {list(CODES)} in {folder}")
    results = {code: measure_code(folder, code) for code in CODES}
    figures = [
        ("settle_ns", max(result[0] for result in results.values()) * 1e9),
        ("droop_mv", max(result[2] for result in results.values()) * 1e3),
        ("droop_pct", max(result[3] for result in results.values()) * 100),
        ("gate_offset_end_mv", max((result[4] for result in results.values()), key=abs) * 1e3),
    ]
    for code, (settle, final, droop, share, offset) in results.items():
        figures += [
            (f"settle_ns_{code}", settle * 1e9),
            (f"final_v_{code}", final),
            (f"droop_mv_{code}", droop * 1e3),
            (f"droop_pct_{code}", share * 100),
            (f"gate_offset_end_mv_{code}", offset * 1e3),
        ]
    return figures


if __name__ == "__main__":
    measure.main(run)
