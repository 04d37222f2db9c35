# Model characterisation and model tests

import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "post"))

import measure  # noqa: E402
import model  # noqa: E402
import model_blocks  # noqa: E402
import model_fit  # noqa: E402
import runner  # noqa: E402
from test_measure import uneven_time, write_table  # noqa: E402

FREQ = model_blocks.DRIVE_HZ
OMEGA = 2 * math.pi * FREQ


# helpers

def drive(time, amp, capacitance, conductance):
    # A sine voltage into a parallel C and G.
    voltage = amp * np.sin(OMEGA * time)
    current = capacitance * amp * OMEGA * np.cos(OMEGA * time) + conductance * voltage
    return voltage, current


def expect_error(action, *arguments):
    try:
        action(*arguments)
    except measure.MeasureError:
        return
    raise AssertionError(f"{action.__name__} accepted a bad input")


def close(value, wanted, tolerance, what):
    if abs(value - wanted) > tolerance * abs(wanted):
        raise AssertionError(f"{what}: {value:.6g}, wanted {wanted:.6g}")


def lower_mode_hz(c2, l_henry=2e-9, c1=1e-12, coupling=0.8):
    w1_sq, w2_sq = 1 / (l_henry * c1), 1 / (l_henry * c2)
    total = w1_sq + w2_sq
    scale = 1 - coupling ** 2
    return math.sqrt((total - math.sqrt(total ** 2 - 4 * scale * w1_sq * w2_sq)) / (2 * scale)) / (2 * math.pi)


def ideal_parameters(l_henry=2e-9, coupling=0.8, c1=1e-12, c2=1e-12, itail=4e-3, g_load=1 / 300.0,
                     noise=1e-22, code_step=0.0, tune_slope=0.0):
    # A lossless coil with two flat resonators, so the lower mode is known exactly.
    amps = model_blocks.PRIMARY_AMPS_V
    tunes = np.array(model_blocks.BANK_TUNE_MV) / 1000.0
    bank = np.zeros((model_blocks.CODES, len(tunes), len(model_blocks.BANK_AMPS_V)))
    for code in range(model_blocks.CODES):
        for row, tune in enumerate(tunes):
            bank[code, row, :] = c2 + code * code_step - tune_slope * tune
    points = model_blocks.COIL_POINTS
    return {
        "vdd_v": 1.8,
        "temp_c": 27.0,
        "coil_freq_hz": np.linspace(2.0e9, 3.0e9, points),
        "coil_l1_h": np.full(points, l_henry),
        "coil_l2_h": np.full(points, l_henry),
        "coil_k": np.full(points, coupling),
        "coil_r1_ohm": np.zeros(points),
        "coil_r2_ohm": np.zeros(points),
        "primary_amp_v": amps,
        "core_c_f": np.full(model_blocks.CORE_STATES * len(amps), c1),
        "core_g_s": np.full(model_blocks.CORE_STATES * len(amps), -5e-3),
        "core_itail_a": np.full(model_blocks.CORE_STATES, itail),
        "core_c_per_v": np.zeros(model_blocks.CORE_STATES),
        "core_c_per_c": np.zeros(model_blocks.CORE_STATES),
        "core_itail_per_v": np.zeros(model_blocks.CORE_STATES),
        "core_itail_per_c": np.zeros(model_blocks.CORE_STATES),
        "noise_freq_hz": np.linspace(2.0e9, 3.0e9, model_blocks.NOISE_POINTS),
        "core_noise_a2_hz": np.full(model_blocks.CORE_STATES * model_blocks.NOISE_POINTS, noise),
        "load_c_f": np.zeros(len(amps)),
        "load_g_s": np.full(len(amps), g_load),
        "bank_vtune_v": tunes,
        "bank_amp_v": model_blocks.BANK_AMPS_V,
        "bank_c_f": bank,
        "bank_g_s": np.zeros_like(bank),
    }


def run_ideal(folder, points, **changes):
    path = os.path.join(folder, "ideal.params")
    model_blocks.write_parameters(path, ideal_parameters(**changes), "ideal")
    return model_blocks.run_model(folder, path, points, ROOT)


# waveform fits

def test_admittance_of_known_capacitor():
    time = uneven_time(2.05e-9, 2e-12, 1)
    for capacitance, conductance in ((1.2e-12, 2e-3), (0.6e-12, -3e-3)):
        voltage, current = drive(time, 0.9, capacitance, conductance)
        found_c, found_g = model_blocks.admittance(time, voltage, current)
        close(found_c, capacitance, 2e-3, "capacitance")
        close(found_g, conductance, 2e-3, "conductance")


def test_admittance_sign_of_swapped_current():
    time = uneven_time(2.05e-9, 2e-12, 2)
    voltage, current = drive(time, 0.9, 1e-12, 0.0)
    found_c, _ = model_blocks.admittance(time, voltage, -current)
    if found_c > 0:
        raise AssertionError("a current of the wrong sign gave a positive capacitance")


def test_admittance_rejects_short_record():
    time = uneven_time(0.5e-9, 2e-12, 3)
    voltage, current = drive(time, 0.9, 1e-12, 0.0)
    expect_error(model_blocks.admittance, time, voltage, current)


def test_admittance_rejects_dead_drive():
    time = uneven_time(2.05e-9, 2e-12, 4)
    voltage, current = drive(time, 0.0, 1e-12, 0.0)
    expect_error(model_blocks.admittance, time, voltage, current)


def test_bank_fit_keeps_codes_apart():
    # Capacitance rises by 130 fF a code and falls 100 fF a volt of vtune.
    with tempfile.TemporaryDirectory() as folder:
        time = uneven_time(2.05e-9, 2e-12, 5)
        wanted = {}
        for millivolts in model_blocks.BANK_TUNE_MV:
            for amp in model_blocks.BANK_AMPS_V:
                columns = {"time": time}
                for code in range(model_blocks.CODES):
                    capacitance = 0.7e-12 + 0.13e-12 * code - 0.1e-12 * millivolts / 1000.0 + 0.01e-12 * amp
                    wanted[(code, millivolts, amp)] = capacitance
                    columns[f"v{code}"], columns[f"i{code}"] = drive(time, amp, capacitance, 1e-4)
                write_table(folder, f"model_bank_{millivolts}_{amp:g}.txt", columns)
        fitted = model_blocks.bank_fit(folder)["bank_c_f"]
        for (code, millivolts, amp), capacitance in wanted.items():
            row = model_blocks.BANK_TUNE_MV.index(millivolts)
            column = model_blocks.BANK_AMPS_V.index(amp)
            close(fitted[code, row, column], capacitance, 2e-3, f"bank code {code} {millivolts} mV {amp} V")


def test_bank_fit_missing_record_fails():
    with tempfile.TemporaryDirectory() as folder:
        expect_error(model_blocks.bank_fit, folder)


def test_coil_fit_known_transformer():
    freq = np.linspace(2.0e9, 3.0e9, model_blocks.COIL_POINTS)
    omega = 2 * math.pi * freq
    l1, l2, mutual = 1.9e-9, 2.1e-9, 0.8 * math.sqrt(1.9e-9 * 2.1e-9)
    primary = {"frequency": freq, "z11re": np.full_like(freq, 2.9), "z11im": omega * l1,
               "z21re": np.zeros_like(freq), "z21im": omega * mutual}
    secondary = {"frequency": freq, "z22re": np.full_like(freq, 3.1), "z22im": omega * l2,
                 "z12re": np.zeros_like(freq), "z12im": omega * mutual}
    coil = model_blocks.coil_fit(primary, secondary)
    close(coil["coil_l1_h"][0], l1, 1e-9, "L1")
    close(coil["coil_l2_h"][0], l2, 1e-9, "L2")
    close(coil["coil_k"][0], 0.8, 1e-9, "k")
    close(coil["coil_r2_ohm"][0], 3.1, 1e-9, "R2")
    primary["z21im"] = -primary["z21im"]
    secondary["z12im"] = -secondary["z12im"]
    expect_error(model_blocks.coil_fit, primary, secondary)


# parameter file

def test_parameter_file_round_trip():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "round.params")
        parameters = ideal_parameters(code_step=0.1e-12)
        model_blocks.write_parameters(path, parameters, "tt")
        read = model_blocks.read_parameters(path)
        if read["corner"] != "tt":
            raise AssertionError("corner lost")
        for name, _ in model_blocks.LAYOUT:
            if not np.allclose(read[name], np.ravel(parameters[name]), rtol=1e-8, atol=0):
                raise AssertionError(f"{name} changed in the round trip")
        close(read["bank_c_f"][-1], 1.7e-12, 1e-9, "code 7 bank value")


def test_parameter_file_missing_fails():
    expect_error(model_blocks.read_parameters, "/nonexistent/model.params")


def test_parameter_file_garbled_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "bad.params")
        model_blocks.write_parameters(path, ideal_parameters(), "tt")
        lines = open(path).read().splitlines()
        for number, change in ((6, lambda line: line.replace("e-09", "e-0x9", 1)),
                               (5, lambda line: line.replace("coil_freq_hz 9", "coil_freq_hz 8", 1)),
                               (6, lambda line: "coil_l2_h" + line[len("coil_l1_h"):])):
            edited = list(lines)
            edited[number - 1] = change(edited[number - 1])
            if edited == lines:
                raise AssertionError(f"the edit of line {number} changed nothing")
            with open(path, "w") as handle:
                handle.write("\n".join(edited) + "\n")
            expect_error(model_blocks.read_parameters, path)


def test_writer_rejects_wrong_length():
    parameters = ideal_parameters()
    parameters["coil_k"] = parameters["coil_k"][:-1]
    with tempfile.TemporaryDirectory() as folder:
        expect_error(model_blocks.write_parameters, os.path.join(folder, "short.params"), parameters, "tt")


def test_condition_header_steps_one_line():
    header = ".include models.spice\n.temp 27\n.param vdd=1.8\n"
    supply = model_blocks.condition_header(header, "supply")
    hot = model_blocks.condition_header(header, "hot")
    if ".param vdd=1.85\n" not in supply or ".temp 27\n" not in supply:
        raise AssertionError(f"supply step wrong: {supply!r}")
    if ".temp 37\n" not in hot or ".param vdd=1.8\n" not in hot:
        raise AssertionError(f"temperature step wrong: {hot!r}")
    expect_error(model_blocks.condition_header, ".include models.spice\n", "supply")


# the model in Icarus

def test_model_lower_mode_of_ideal_tank():
    # Two equal resonators: the lower mode is w0 / sqrt(1 + k).
    with tempfile.TemporaryDirectory() as folder:
        results = run_ideal(folder, [(0, 0.8, 1.8, 27.0), (5, 0.8, 1.8, 27.0)])
        wanted = 1.0 / (2 * math.pi * math.sqrt(2e-9 * 1e-12 * 1.8))
        close(results[0]["freq"], wanted, 1e-6, "lower mode")
        close(results[1]["freq"], wanted, 1e-6, "lower mode at code 5")


def test_model_amplitude_two_over_pi():
    # 4 mA into 300 ohm gives (2/pi) 4 mA 300 ohm = 0.764 V, not twice that.
    with tempfile.TemporaryDirectory() as folder:
        result = run_ideal(folder, [(3, 0.8, 1.8, 27.0)])[0]
        close(result["amplitude"], 2 / math.pi * 4e-3 * 300.0, 1e-4, "amplitude")


def test_model_phase_noise_leeson():
    with tempfile.TemporaryDirectory() as folder:
        result = run_ideal(folder, [(3, 0.8, 1.8, 27.0)], noise=2e-22)[0]
        kelvin = 300.15
        rp = 300.0
        quality = 2 * math.pi * result["freq"] * rp * 2e-12
        factor = 1 + 2e-22 * rp / (4 * 1.380649e-23 * kelvin)
        power = result["amplitude"] ** 2 / (2 * rp)
        wanted = 10 * math.log10(2 * factor * 1.380649e-23 * kelvin / power
                                 * (1 + (result["freq"] / (2 * quality * 1e6)) ** 2))
        if abs(result["pn"] - wanted) > 0.01:
            raise AssertionError(f"phase noise {result['pn']:.3f}, wanted {wanted:.3f} dBc/Hz")


def test_model_codes_and_tuning_in_order():
    # Capacitance rises with code and falls with vtune, so frequency falls with
    # code and rises with vtune; a swapped code or sign shows here.
    with tempfile.TemporaryDirectory() as folder:
        points = [(code, tune, 1.8, 27.0) for code in (2, 6) for tune in (0.4, 1.0)]
        results = run_ideal(folder, points, code_step=0.1e-12, tune_slope=0.1e-12)
        freq = {(result["code"], round(result["vtune"], 3)): result["freq"] for result in results}
        if not freq[(6, 0.4)] < freq[(2, 0.4)]:
            raise AssertionError("frequency does not fall with code")
        if not freq[(2, 1.0)] > freq[(2, 0.4)]:
            raise AssertionError("frequency does not follow the tuning slope")
        close(freq[(6, 1.0)], lower_mode_hz(1e-12 + 6 * 0.1e-12 - 0.1e-12 * 1.0), 1e-6, "code 6 at 1.0 V")


def test_model_between_tuning_points():
    # A bank that falls 0.3 pF a volt must be followed exactly between the
    # tuning points, where the model interpolates with a cubic curve.
    with tempfile.TemporaryDirectory() as folder:
        points = [(4, tune, 1.8, 27.0) for tune in (0.3, 0.7, 1.33)]
        results = run_ideal(folder, points, code_step=0.1e-12, tune_slope=0.3e-12)
        for result in results:
            c2 = 1e-12 + 4 * 0.1e-12 - 0.3e-12 * result["vtune"]
            close(result["freq"], lower_mode_hz(c2), 1e-6, f"code 4 at {result['vtune']} V")


def test_model_missing_parameter_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        expect_error(model_blocks.run_model, folder, os.path.join(folder, "none.params"), [(0, 0.8, 1.8, 27.0)], ROOT)


def test_model_garbled_parameter_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "bad.params")
        model_blocks.write_parameters(path, ideal_parameters(), "tt")
        text = open(path).read().replace("coil_k 9", "coil_k 9 x", 1)
        with open(path, "w") as handle:
            handle.write(text)
        expect_error(model_blocks.run_model, folder, path, [(0, 0.8, 1.8, 27.0)], ROOT)


def test_model_output_parser():
    good = "point 3 0.8000 1.8000 27.00 2.455e+09 8.9e-01 -124.7\npoints 1\n"
    if model_blocks.parse_model_output(good, 1)[0]["freq"] != 2.455e9:
        raise AssertionError("frequency misread")
    expect_error(model_blocks.parse_model_output, good.replace("points 1", "points 2"), 1)
    expect_error(model_blocks.parse_model_output, good.replace("2.455e+09", "2.4x5e+09"), 1)
    expect_error(model_blocks.parse_model_output, "points 0\n", 1)


# comparison and model figures

def test_compare_picks_largest_magnitude_both_orders():
    measured = {(0, 200): (2.70e9, 1.0), (7, 1400): (2.20e9, 0.8)}
    for first, second in (((0, 200, 2.70e9 * 1.004), (7, 1400, 2.20e9 * 0.990)),
                          ((0, 200, 2.70e9 * 0.990), (7, 1400, 2.20e9 * 1.004))):
        modelled = [{"code": code, "vtune": millivolts / 1000, "freq": freq} for code, millivolts, freq in (first, second)]
        errors, worst = model.compare(measured, modelled)
        wanted = (7, 1400) if second[2] < 2.20e9 else (0, 200)
        if worst != wanted or abs(abs(errors[worst]) - 1.0) > 1e-6:
            raise AssertionError(f"worst {worst} {errors[worst]:.4f}%, wanted {wanted} at 1.000%")


def test_compare_missing_point_fails():
    measured = {(0, 200): (2.70e9, 1.0), (7, 1400): (2.20e9, 0.8)}
    modelled = [{"code": 0, "vtune": 0.2, "freq": 2.7e9}]
    expect_error(model.compare, measured, modelled)


def model_points(freq_of):
    tunes = (0.2, 0.7, 0.8, 0.9, 1.4)
    return [{"code": code, "vtune": tune, "freq": freq_of(code, tune), "amplitude": 0.9 + 0.01 * code, "pn": -120.0}
            for code in range(8) for tune in tunes]


def test_model_fit_figures_known_answer():
    # 60 MHz a code, 150 MHz/V falling with vtune
    figures = dict(model_fit.figures_from(model_points(lambda code, tune: 2.8e9 - 60e6 * code - 150e6 * tune)))
    close(figures["kvco_mhz_per_v"], 150.0, 1e-9, "Kvco")
    close(figures["high_edge_ghz"], 2.8 - 0.03, 1e-9, "upper end")
    close(figures["low_edge_ghz"], 2.8 - 0.42 - 0.21, 1e-9, "lower end")
    close(figures["amp_code7_v"], 0.97, 1e-9, "code 7 amplitude")
    if figures["nonfalling_codes"] != 0:
        raise AssertionError("a falling model was counted as out of order")


def test_model_fit_counts_equal_and_rising_codes():
    def freq(code, tune):
        base = {4: 2.8e9 - 60e6 * 3, 6: 2.8e9 - 60e6 * 4}.get(code, 2.8e9 - 60e6 * code)
        return base - 150e6 * tune
    figures = dict(model_fit.figures_from(model_points(freq)))
    if figures["nonfalling_codes"] != 2:
        raise AssertionError(f"counted {figures['nonfalling_codes']} out-of-order codes, wanted 2")


def test_model_fit_missing_point_fails():
    points = model_points(lambda code, tune: 2.8e9 - 60e6 * code - 150e6 * tune)
    expect_error(model_fit.figures_from, [point for point in points if point["vtune"] != 0.9])


if __name__ == "__main__":
    runner.run_tests(globals())
