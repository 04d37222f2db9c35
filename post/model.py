# Model agreement with the transistor circuit

import os

import measure
import model_blocks

CODES = (0, 3, 7)
TUNE_MV = (200, 800, 1400)
AWAY_CODE = 3
AWAY_MV = 800
SUPPLY_ENDS_V = model_blocks.SUPPLY_RANGE_V
ROOM_C = 27.0
HOT_C = 85.0
DEAD_AMPLITUDE_V = 0.05


def away_conditions(vdd, temp):
    """Supply and temperature of the points away from the corner's own, one each way it can move."""
    conditions = [(supply, temp) for supply in SUPPLY_ENDS_V if abs(supply - vdd) > 1e-6]
    conditions.append((vdd, HOT_C if abs(temp - ROOM_C) < 1e-6 else ROOM_C))
    return conditions


def key_of(code, millivolts, supply, temp):
    return (int(code), int(round(millivolts)), int(round(supply * 1000)), round(float(temp), 2))


def label_of(key):
    code, millivolts, supply_mv, temp = key
    return f"{code}_{millivolts}_{supply_mv}mv_{temp:g}c".replace("-", "m")


def circuit_run(folder, root, name, header, netlist, flags, points):
    """Run the macro in one folder and measure frequency and amplitude at each point."""
    place = os.path.join(folder, name)
    model_blocks.prepare_folder(place, root, header, netlist, ("model_circuit.sp",))
    model_blocks.run_deck(place, "model_circuit.sp", flags)
    measured = {}
    for key in points:
        label = f"model_circuit_{key[0]}_{key[1]}"
        table = measure.read_table(place, f"{label}.txt", ("time", "tank_p", "tank_n"))
        time = table["time"]
        tank = table["tank_p"] - table["tank_n"]
        start, stop = measure.last_half(time)
        amplitude = measure.amplitude(time, tank, start, stop)
        if amplitude < DEAD_AMPLITUDE_V:
            raise measure.MeasureError(f"{name}/{label}: the circuit does not oscillate ({amplitude * 1e3:.1f} mV)")
        measured[key] = (measure.frequency(time, tank, start, stop, what=f"{name}/{label}"), amplitude)
    return measured


def circuit_points(folder, root, vdd, temp):
    """The macro at the corner's own comparison points and at code 3, 0.8 V away from them."""
    header, netlist = model_blocks.signoff_inputs()
    own = [key_of(code, millivolts, vdd, temp) for code in CODES for millivolts in TUNE_MV]
    measured = circuit_run(folder, root, "circuit", header, netlist, (), own)
    for supply, celsius in away_conditions(vdd, temp):
        moved = model_blocks.with_conditions(header, vdd=supply, temp=celsius)
        key = key_of(AWAY_CODE, AWAY_MV, supply, celsius)
        measured.update(circuit_run(folder, root, f"circuit_{label_of(key)}", moved, netlist, ("mid_only",), [key]))
    return measured


def compare(measured, modelled):
    """Signed percentage errors of the model's frequency and amplitude against the circuit."""
    freq_errors = {}
    amp_errors = {}
    for result in modelled:
        key = key_of(result["code"], result["vtune"] * 1000, result["vdd"], result["temp"])
        if key not in measured:
            raise measure.MeasureError(f"model point {key} has no circuit point")
        circuit_hz, circuit_amplitude = measured[key]
        freq_errors[key] = 100.0 * (result["freq"] / circuit_hz - 1.0)
        amp_errors[key] = 100.0 * (result["amplitude"] / circuit_amplitude - 1.0)
    if set(freq_errors) != set(measured):
        raise measure.MeasureError("model and circuit points differ")
    return freq_errors, amp_errors


def worst(errors, keys):
    if not keys:
        raise measure.MeasureError("no points to pick a worst from")
    return max(keys, key=lambda key: abs(errors[key]))


def run(folder):
    root = os.getcwd()
    measure.progress(f"model: characterising the blocks in {folder}")
    parameters = model_blocks.characterise(folder, root)
    vdd, temp = model_blocks.corner_conditions(parameters)
    own = [key_of(code, millivolts, vdd, temp) for code in CODES for millivolts in TUNE_MV]
    away = [key_of(AWAY_CODE, AWAY_MV, supply, celsius) for supply, celsius in away_conditions(vdd, temp)]
    points = [(key[0], key[1] / 1000.0, key[2] / 1000.0, key[3]) for key in own + away]
    modelled = model_blocks.run_model(folder, parameters, points, root)
    measure.progress("model: running the transistor circuit at the comparison points")
    measured = circuit_points(folder, root, vdd, temp)
    freq_errors, amp_errors = compare(measured, modelled)

    own_worst = worst(freq_errors, own)
    away_worst = worst(freq_errors, away)
    amp_worst = worst(amp_errors, own + away)
    figures = [
        ("freq_error_pct", abs(freq_errors[own_worst])), ("worst_code", own_worst[0]), ("worst_mv", own_worst[1]),
        ("away_freq_error_pct", abs(freq_errors[away_worst])), ("away_worst_vdd", away_worst[2] / 1000.0),
        ("away_worst_temp", away_worst[3]),
        ("amp_error_pct", abs(amp_errors[amp_worst])), ("amp_worst_code", amp_worst[0]), ("amp_worst_mv", amp_worst[1]),
        ("amp_worst_vdd", amp_worst[2] / 1000.0), ("amp_worst_temp", amp_worst[3]),
    ]
    for result in modelled:
        key = key_of(result["code"], result["vtune"] * 1000, result["vdd"], result["temp"])
        circuit_hz, circuit_amplitude = measured[key]
        measure.progress(
            f"model: code {key[0]} vtune {key[1]} mV at {key[2] / 1000:g} V, {key[3]:g} C: "
            f"circuit {circuit_hz / 1e9:.4f} GHz {circuit_amplitude:.3f} V, "
            f"model {result['freq'] / 1e9:.4f} GHz {result['amplitude']:.3f} V, "
            f"frequency error {freq_errors[key]:+.3f}%, amplitude error {amp_errors[key]:+.2f}%")
        name = f"{key[0]}_{key[1]}" if key in own else label_of(key)
        figures += [
            (f"error_{name}_pct", freq_errors[key]),
            (f"amp_error_{name}_pct", amp_errors[key]),
            (f"f_circuit_{name}_ghz", circuit_hz / 1e9),
            (f"f_model_{name}_ghz", result["freq"] / 1e9),
            (f"amp_circuit_{name}_v", circuit_amplitude),
            (f"amp_model_{name}_v", result["amplitude"]),
        ]
    return figures


if __name__ == "__main__":
    measure.main(run)
