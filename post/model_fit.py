# Model figures from the characterised blocks alone

import os

import measure
import model_blocks

CODES = range(8)
TUNE_ENDS_V = (0.2, 1.4)
MID_TUNE_V = 0.8
KVCO_CODE = 3
KVCO_STEP_V = 0.1
AMPLITUDE_CODES = (0, 7)
TARGET_GHZ = 2.45


def figures_from(results):
    """Band union, band order, Kvco and amplitudes from the model points."""
    table = {(result["code"], round(result["vtune"], 4)): result for result in results}

    def at(code, tune):
        key = (code, round(tune, 4))
        if key not in table:
            raise measure.MeasureError(f"model point code {code}, {tune} V missing")
        return table[key]

    intervals = [[at(code, tune)["freq"] / 1e9 for tune in TUNE_ENDS_V] for code in CODES]
    low_edge, high_edge = measure.band_union(intervals, TARGET_GHZ)

    # count codes that do not fall below the code before
    mid = [at(code, MID_TUNE_V)["freq"] for code in CODES]
    nonfalling = sum(1 for code in CODES if code > 0 and mid[code] >= mid[code - 1])

    # Kvco at mid band, as a magnitude, because frequency falls with vtune
    upper = at(KVCO_CODE, MID_TUNE_V + KVCO_STEP_V)["freq"]
    lower = at(KVCO_CODE, MID_TUNE_V - KVCO_STEP_V)["freq"]
    kvco = abs(upper - lower) / (2.0 * KVCO_STEP_V) / 1e6

    figures = [
        ("low_edge_ghz", low_edge),
        ("high_edge_ghz", high_edge),
        ("nonfalling_codes", nonfalling),
        ("kvco_mhz_per_v", kvco),
    ]
    figures += [(f"amp_code{code}_v", at(code, MID_TUNE_V)["amplitude"]) for code in AMPLITUDE_CODES]
    figures += [
        ("pn_worst_dbc", max(result["pn"] for result in results)),
        ("pn_bias_worst_dbc", max(result["bias"] for result in results)),
        ("pn_leeson_worst_dbc", max(result["leeson"] for result in results)),
    ]
    quadrature = results[0]["iq"]
    figures += [
        ("iq_phase_error_deg", quadrature["phase_error_deg"]),
        ("iq_gain_error_db", quadrature["gain_error_db"]),
        ("image_rejection_db", quadrature["image_rejection_db"]),
    ]
    figures += [(f"f_code{code}_mid_ghz", mid[code] / 1e9) for code in CODES]
    return figures


def run(folder):
    root = os.getcwd()
    measure.progress(f"model_fit: characterising the blocks in {folder}")
    parameters = model_blocks.characterise(folder, root)
    vdd, temp = model_blocks.corner_conditions(parameters)
    tunes = sorted(set(TUNE_ENDS_V) | {MID_TUNE_V, MID_TUNE_V - KVCO_STEP_V, MID_TUNE_V + KVCO_STEP_V})
    points = [(code, tune, vdd, temp) for code in CODES for tune in tunes]
    results = model_blocks.run_model(folder, parameters, points, root)
    figures = figures_from(results)
    for name, value in figures:
        measure.progress(f"model_fit: {name} {value:.6g}")
    return figures


if __name__ == "__main__":
    measure.main(run)
