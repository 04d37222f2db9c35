# Model agreement with the transistor circuit

import os
import subprocess
import sys

import measure
import model_blocks

CODES = (0, 3, 7)
TUNE_MV = (200, 800, 1400)
DEAD_AMPLITUDE_V = 0.05


def circuit_points(folder, root):
    """Run the macro at each comparison point and measure frequency and amplitude."""
    place = os.path.join(folder, "circuit")
    header, netlist = model_blocks.signoff_inputs()
    model_blocks.prepare_folder(place, root, header, netlist,
                                ("model_circuit.sp", "macro_harness.spice", "band_bits.spice"))
    model_blocks.run_deck(place, "model_circuit.sp")
    measured = {}
    for code in CODES:
        for millivolts in TUNE_MV:
            label = f"model_circuit_{code}_{millivolts}"
            table = measure.read_table(place, f"{label}.txt", ("time", "tank_p", "tank_n"))
            time = table["time"]
            tank = table["tank_p"] - table["tank_n"]
            start, stop = measure.last_half(time)
            amplitude = measure.amplitude(time, tank, start, stop)
            if amplitude < DEAD_AMPLITUDE_V:
                raise measure.MeasureError(f"{label}: the circuit does not oscillate ({amplitude * 1e3:.1f} mV)")
            measured[(code, millivolts)] = (measure.frequency(time, tank, start, stop, what=label), amplitude)
    return measured


def compare(measured, modelled):
    """Signed percentage error of each model point against the circuit, and the worst."""
    errors = {}
    for result in modelled:
        key = (result["code"], round(result["vtune"] * 1000))
        if key not in measured:
            raise measure.MeasureError(f"model point {key} has no circuit point")
        errors[key] = 100.0 * (result["freq"] / measured[key][0] - 1.0)
    if set(errors) != set(measured):
        raise measure.MeasureError("model and circuit points differ")
    worst = max(errors, key=lambda key: abs(errors[key]))
    return errors, worst


def run(folder):
    root = os.getcwd()
    measure.progress(f"model: characterising the blocks in {folder}")
    parameters = model_blocks.characterise(folder, root)
    vdd, temp = model_blocks.corner_conditions(parameters)
    points = [(code, millivolts / 1000.0, vdd, temp) for code in CODES for millivolts in TUNE_MV]
    modelled = model_blocks.run_model(folder, parameters, points, root)
    measure.progress("model: running the transistor circuit at the comparison points")
    measured = circuit_points(folder, root)
    errors, worst = compare(measured, modelled)

    figures = [("freq_error_pct", abs(errors[worst])), ("worst_code", worst[0]), ("worst_mv", worst[1])]
    for result in modelled:
        key = (result["code"], round(result["vtune"] * 1000))
        circuit_hz, circuit_amplitude = measured[key]
        measure.progress(
            f"model: code {key[0]} vtune {key[1]} mV: circuit {circuit_hz / 1e9:.4f} GHz {circuit_amplitude:.3f} V, "
            f"model {result['freq'] / 1e9:.4f} GHz {result['amplitude']:.3f} V, error {errors[key]:+.3f}%")
        figures += [
            (f"error_{key[0]}_{key[1]}_pct", errors[key]),
            (f"f_circuit_{key[0]}_{key[1]}_ghz", circuit_hz / 1e9),
            (f"f_model_{key[0]}_{key[1]}_ghz", result["freq"] / 1e9),
            (f"amp_circuit_{key[0]}_{key[1]}_v", circuit_amplitude),
            (f"amp_model_{key[0]}_{key[1]}_v", result["amplitude"]),
        ]
    return figures


if __name__ == "__main__":
    measure.main(run)
