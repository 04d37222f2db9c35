# Model characterisation and model tests

import math
import os
import subprocess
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


def lower_mode_hz(c2, l_henry=2e-9, c1=1e-12, coupling=0.8, l2_henry=None):
    l2_henry = l_henry if l2_henry is None else l2_henry
    w1_sq, w2_sq = 1 / (l_henry * c1), 1 / (l2_henry * c2)
    total = w1_sq + w2_sq
    scale = 1 - coupling ** 2
    return math.sqrt((total - math.sqrt(total ** 2 - 4 * scale * w1_sq * w2_sq)) / (2 * scale)) / (2 * math.pi)


def coupled_tank(l1, l2, coupling, c1, c2, r1, r2, g_load, g2, itail):
    """Frequency and (2/pi) Itail Rp amplitude of a lossy coupled tank with flat blocks.

    The secondary-to-primary ratio comes from the secondary's own equation,
    v2 / v1 = w^2 M C1 / (1 - w^2 L2 C2), not from the primary's that the model uses.
    The bank conductance g2 is given at the drive frequency and scales with the
    square of frequency, as a series resistance's does.
    """
    freq = lower_mode_hz(c2, l1, c1, coupling, l2)
    omega = 2 * math.pi * freq
    ratio = omega ** 2 * coupling * math.sqrt(l1 * l2) * c1 / (1 - omega ** 2 * l2 * c2)
    bank = g2 * (freq / model_blocks.DRIVE_HZ) ** 2
    resistance = 1 / (g_load + ratio ** 2 * bank + omega ** 2 * (r1 * c1 ** 2 + r2 * c2 ** 2 * ratio ** 2))
    return freq, 2 / math.pi * itail * resistance, ratio


def ideal_parameters(l_henry=2e-9, coupling=0.8, c1=1e-12, c2=1e-12, itail=4e-3, g_load=1 / 300.0,
                     noise=1e-22, code_step=0.0, tune_slope=0.0, l2_henry=None, r1=0.0, r2=0.0, g2=0.0,
                     c1_per_amp=0.0, gm=0.04, vn=0.0, phase_error=0.5, gain_error=0.05, slopes=None):
    # Flat blocks on a coil without frequency dependence, so the model's answer is known in closed form.
    # slopes maps a sloped quantity to its (per_v_down, per_v_up, per_c_down, per_c_up).
    amps = np.array(model_blocks.PRIMARY_AMPS_V)
    tunes = np.array(model_blocks.BANK_TUNE_MV) / 1000.0
    bank = np.zeros((model_blocks.CODES, len(tunes), len(model_blocks.BANK_AMPS_V)))
    for code in range(model_blocks.CODES):
        for row, tune in enumerate(tunes):
            bank[code, row, :] = c2 + code * code_step - tune_slope * tune
    points = model_blocks.COIL_POINTS
    core_c = np.tile(c1 + c1_per_amp * (amps - amps[len(amps) // 2]), model_blocks.CORE_STATES)
    parameters = {
        "vdd_v": 1.8,
        "temp_c": 27.0,
        "coil_freq_hz": np.linspace(2.0e9, 3.0e9, points),
        "coil_l1_h": np.full(points, l_henry),
        "coil_l2_h": np.full(points, l_henry if l2_henry is None else l2_henry),
        "coil_k": np.full(points, coupling),
        "coil_r1_ohm": np.full(points, r1),
        "coil_r2_ohm": np.full(points, r2),
        "primary_amp_v": amps,
        "core_c_f": core_c,
        "core_g_s": np.full(model_blocks.CORE_STATES * len(amps), -5e-3),
        "core_itail_a": np.full(model_blocks.CORE_STATES, itail),
        "core_gm_s": np.full(model_blocks.CORE_STATES, gm),
        "bias_vn_v": np.full(model_blocks.CORE_STATES, vn),
        "noise_freq_hz": np.linspace(2.0e9, 3.0e9, model_blocks.NOISE_POINTS),
        "core_noise_a2_hz": np.full(model_blocks.CORE_STATES * model_blocks.NOISE_POINTS, noise),
        "load_c_f": np.zeros(len(amps)),
        "load_g_s": np.full(len(amps), g_load),
        "bank_vtune_v": tunes,
        "bank_amp_v": model_blocks.BANK_AMPS_V,
        "bank_freq_hz": model_blocks.DRIVE_HZ,
        "bank_c_f": bank,
        "bank_g_s": np.full_like(bank, g2),
        "iq_phase_error_deg": phase_error,
        "iq_gain_error_db": gain_error,
    }
    for name, count in model_blocks.SLOPED:
        values = (slopes or {}).get(name, (0.0, 0.0, 0.0, 0.0))
        for suffix, value in zip(model_blocks.SLOPE_SUFFIXES, values):
            parameters[f"{name}_{suffix}"] = np.full(count, value)
    return parameters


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


def test_bench_includes_follow_the_harness():
    # A deck that includes a harness, which includes two more files, one of them twice.
    with tempfile.TemporaryDirectory() as folder:
        benches = os.path.join(folder, "benches")
        os.makedirs(benches)
        files = {
            "deck.sp": "title\n.include header.spice\n.include harness.spice\n.include ../spice/levels.spice\n",
            "harness.spice": ".include sources.spice\n.INCLUDE loads.spice\n",
            "sources.spice": ".include loads.spice\n",
            "loads.spice": "* loads\n",
        }
        for name, text in files.items():
            with open(os.path.join(benches, name), "w") as handle:
                handle.write(text)
        found = model_blocks.bench_includes(folder, ("deck.sp",))
        if found != ["deck.sp", "harness.spice", "sources.spice", "loads.spice"]:
            raise AssertionError(f"bench files {found}")
        os.remove(os.path.join(benches, "sources.spice"))
        expect_error(model_blocks.bench_includes, folder, ("deck.sp",))


def test_with_conditions_sets_one_line():
    header = ".include models.spice\n.temp 27\n.param vdd=1.8\n"
    supply = model_blocks.with_conditions(header, vdd=1.85)
    cold = model_blocks.with_conditions(header, temp=-30)
    both = model_blocks.with_conditions(header, vdd=1.62, temp=85)
    if ".param vdd=1.85\n" not in supply or ".temp 27\n" not in supply:
        raise AssertionError(f"supply step wrong: {supply!r}")
    if ".temp -30\n" not in cold or ".param vdd=1.8\n" not in cold:
        raise AssertionError(f"temperature step wrong: {cold!r}")
    if ".temp 85\n" not in both or ".param vdd=1.62\n" not in both:
        raise AssertionError(f"both wrong: {both!r}")
    expect_error(model_blocks.with_conditions, ".include models.spice\n", 1.85)
    expect_error(model_blocks.with_conditions, header + ".temp 30\n", None, 37)


def test_step_conditions_stay_inside_the_ranges():
    for vdd, temp, wanted in (
            (1.8, 27.0, {"supply_down": 1.75, "supply_up": 1.85, "temp_down": 17.0, "temp_up": 37.0}),
            (1.62, -40.0, {"supply_up": 1.67, "temp_up": -30.0}),
            (1.98, 85.0, {"supply_down": 1.93, "temp_down": 75.0})):
        steps = model_blocks.step_conditions(vdd, temp)
        found = {name: value for name, (_, value) in steps.items()}
        if set(found) != set(wanted) or any(abs(found[name] - wanted[name]) > 1e-9 for name in wanted):
            raise AssertionError(f"steps at {vdd} V, {temp} C: {found}, wanted {wanted}")
    expect_error(model_blocks.step_conditions, 2.1, 27.0)
    expect_error(model_blocks.step_conditions, 1.8, 125.0)


def sloped_fit(scale):
    # Every sloped quantity at 1 + scale, the bank at its one slope amplitude.
    fit = {"bank_fit_amps": (model_blocks.BANK_SLOPE_AMP_V,)}
    for name, count in model_blocks.SLOPED:
        if name.startswith("bank_"):
            fit[name] = np.full((model_blocks.CODES, len(model_blocks.BANK_TUNE_MV), 1), 1.0 + scale)
        else:
            fit[name] = np.full(count, 1.0 + scale)
    return fit


def test_slopes_each_side_in_both_orders():
    # Down and up steps of 50 mV and 10 C that move every value by unequal amounts.
    centre = {"supply": 1.8, "temp": 27.0}
    steps = model_blocks.step_conditions(1.8, 27.0)
    for down, up in ((-0.01, 0.03), (0.03, -0.01)):
        views = {"nominal": model_blocks.sloped_view(sloped_fit(0.0))}
        views["supply_down"] = model_blocks.sloped_view(sloped_fit(down))
        views["supply_up"] = model_blocks.sloped_view(sloped_fit(up))
        views["temp_down"] = model_blocks.sloped_view(sloped_fit(2 * down))
        views["temp_up"] = model_blocks.sloped_view(sloped_fit(2 * up))
        found = model_blocks.slopes(views, centre, steps)
        for name, _ in model_blocks.SLOPED:
            close(found[f"{name}_per_v_down"][0], -down / 0.05, 1e-9, f"{name} per V below")
            close(found[f"{name}_per_v_up"][0], up / 0.05, 1e-9, f"{name} per V above")
            close(found[f"{name}_per_c_down"][0], -2 * down / 10.0, 1e-9, f"{name} per C below")
            close(found[f"{name}_per_c_up"][0], 2 * up / 10.0, 1e-9, f"{name} per C above")


def test_slopes_one_side_carried_over():
    # At ss_cold only the upward steps fit, and the downward slope copies them.
    centre = {"supply": 1.62, "temp": -40.0}
    steps = model_blocks.step_conditions(1.62, -40.0)
    views = {"nominal": model_blocks.sloped_view(sloped_fit(0.0)),
             "supply_up": model_blocks.sloped_view(sloped_fit(0.02)),
             "temp_up": model_blocks.sloped_view(sloped_fit(-0.01))}
    found = model_blocks.slopes(views, centre, steps)
    close(found["bank_c_f_per_v_down"][5], 0.4, 1e-9, "bank slope per V below")
    close(found["core_itail_a_per_c_down"][1], -0.001, 1e-9, "tail slope per C below")
    del views["temp_up"]
    expect_error(model_blocks.slopes, views, centre, steps)


def test_sloped_view_needs_the_slope_amplitude():
    fit = sloped_fit(0.0)
    fit["bank_fit_amps"] = (0.6,)
    expect_error(model_blocks.sloped_view, fit)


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


def test_model_unequal_lossy_tank():
    # Unequal resonators put the secondary-to-primary ratio far from 1, so an
    # inverted ratio or a loss on the wrong side moves the amplitude.
    tank = dict(l_henry=1.9e-9, l2_henry=2.3e-9, coupling=0.82, c1=1.15e-12, c2=0.8e-12, r1=2.9, r2=3.4,
                g_load=1 / 1500.0, g2=4e-4, itail=2e-3)
    freq, amplitude, ratio = coupled_tank(tank["l_henry"], tank["l2_henry"], tank["coupling"], tank["c1"], tank["c2"],
                                          tank["r1"], tank["r2"], tank["g_load"], tank["g2"], tank["itail"])
    inverted = 1 / (tank["g_load"] + tank["g2"] / ratio ** 2
                    + (2 * math.pi * freq) ** 2 * (tank["r1"] * tank["c1"] ** 2 + tank["r2"] * tank["c2"] ** 2 / ratio ** 2))
    if abs(2 / math.pi * tank["itail"] * inverted / amplitude - 1) < 0.05:
        raise AssertionError("the test tank does not tell the mode ratio from its inverse")
    with tempfile.TemporaryDirectory() as folder:
        result = run_ideal(folder, [(3, 0.8, 1.8, 27.0)], **tank)[0]
    close(result["freq"], freq, 1e-6, "frequency of the unequal tank")
    close(result["amplitude"], amplitude, 1e-4, "amplitude of the lossy tank")


def shifted(value, slopes, supply_step, temp_step):
    per_v_down, per_v_up, per_c_down, per_c_up = slopes
    return (value + (per_v_down if supply_step < 0 else per_v_up) * supply_step
            + (per_c_down if temp_step < 0 else per_c_up) * temp_step)


def test_model_supply_and_temperature_slopes():
    # Each block moves by a different slope on each side of 1.8 V and 27 C, so a
    # swapped sign or side shows in frequency or amplitude.
    slopes = {
        "bank_c_f": (0.10e-12, 0.04e-12, 1.0e-15, 3.0e-15),
        "core_c_f": (-0.05e-12, -0.02e-12, 0.5e-15, 2.0e-15),
        "coil_l1_h": (0.02e-9, 0.05e-9, 1.0e-12, 3.0e-12),
        "coil_r2_ohm": (0.0, 0.0, 0.01, 0.02),
        "core_itail_a": (2.0e-3, 1.0e-3, -5e-6, -10e-6),
        "load_g_s": (1.0e-4, 3.0e-4, 1e-6, 4e-6),
    }
    tank = dict(l_henry=1.9e-9, l2_henry=2.3e-9, coupling=0.82, c1=1.15e-12, c2=0.8e-12, r1=2.9, r2=3.4,
                g_load=1 / 1500.0, g2=4e-4, itail=2e-3)
    points = [(5, 0.8, 1.70, 27.0), (5, 0.8, 1.90, 27.0), (5, 0.8, 1.8, 17.0), (5, 0.8, 1.8, 47.0),
              (5, 0.8, 1.62, 85.0), (5, 0.8, 1.98, -40.0)]
    with tempfile.TemporaryDirectory() as folder:
        results = run_ideal(folder, points, slopes=slopes, **tank)
    for result in results:
        dv, dc = result["vdd"] - 1.8, result["temp"] - 27.0
        freq, amplitude, _ = coupled_tank(
            shifted(tank["l_henry"], slopes["coil_l1_h"], dv, dc), tank["l2_henry"], tank["coupling"],
            shifted(tank["c1"], slopes["core_c_f"], dv, dc), shifted(tank["c2"], slopes["bank_c_f"], dv, dc),
            tank["r1"], shifted(tank["r2"], slopes["coil_r2_ohm"], dv, dc),
            shifted(tank["g_load"], slopes["load_g_s"], dv, dc), tank["g2"],
            shifted(tank["itail"], slopes["core_itail_a"], dv, dc))
        what = f"{result['vdd']:g} V, {result['temp']:g} C"
        close(result["freq"], freq, 1e-6, f"frequency at {what}")
        close(result["amplitude"], amplitude, 1e-4, f"amplitude at {what}")


def test_model_bias_line_term():
    # The primary capacitance rises 0.2 pF a volt of amplitude, so the tail
    # current moves the frequency: 5 nV/rtHz on a 40 mS tail gate becomes FM.
    # At 1 mA the amplitude (0.19 V) lies below the characterised ones, where
    # the capacitance must keep its slope.
    resistance, c_per_amp = 300.0, 0.2e-12
    middle = model_blocks.PRIMARY_AMPS_V[len(model_blocks.PRIMARY_AMPS_V) // 2]

    def frequency(current):
        amplitude = 2 / math.pi * current * resistance
        return lower_mode_hz(1e-12, c1=1e-12 + c_per_amp * (amplitude - middle))

    for itail in (4e-3, 1e-3):
        hz_per_amp = (frequency(1.01 * itail) - frequency(itail)) / (0.01 * itail)
        bias = 10 * math.log10(0.5 * (hz_per_amp * 0.04 * 5e-9 / 1e6) ** 2)
        with tempfile.TemporaryDirectory() as folder:
            result = run_ideal(folder, [(3, 0.8, 1.8, 27.0)], itail=itail, c1_per_amp=c_per_amp, vn=5e-9,
                               gm=0.04)[0]
            quiet = run_ideal(folder, [(3, 0.8, 1.8, 27.0)], itail=itail, c1_per_amp=c_per_amp, vn=0.0, gm=0.04)[0]
        what = f"at {itail * 1e3:g} mA"
        close(result["freq"], frequency(itail), 1e-6, f"frequency {what}")
        if abs(result["bias"] - bias) > 0.01:
            raise AssertionError(f"bias-line term {result['bias']:.3f}, wanted {bias:.3f} dBc/Hz {what}")
        total = 10 * math.log10(10 ** (result["leeson"] / 10) + 10 ** (bias / 10))
        if abs(result["pn"] - total) > 0.01:
            raise AssertionError(f"phase noise {result['pn']:.3f}, wanted the sum {total:.3f} dBc/Hz {what}")
        if abs(quiet["pn"] - quiet["leeson"]) > 1e-3 or abs(quiet["leeson"] - result["leeson"]) > 1e-3:
            raise AssertionError(f"a quiet tail gate changed the phase noise {what}")


def run_quadrature(folder, phase_error, gain_error):
    path = os.path.join(folder, "iq.params")
    model_blocks.write_parameters(path, ideal_parameters(phase_error=phase_error, gain_error=gain_error), "ideal")
    image = os.path.join(folder, "iq.vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", image, f"-Pmodel_iq_tb.PARAMS=\"{path}\"",
                            os.path.join(ROOT, "tests", "model_iq_tb.sv"), os.path.join(ROOT, "rtl", "rubvco_model.sv")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise AssertionError(f"iverilog failed: {built.stderr[:400]}")
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    values = {}
    for line in ran.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("quadrature", "rest"):
            values[fields[0]] = [float(field) for field in fields[1:]]
    if ran.returncode != 0 or set(values) != {"quadrature", "rest"}:
        raise AssertionError(f"quadrature bench failed: {(ran.stdout + ran.stderr)[-400:]}")
    return values


def test_model_quadrature_clocks():
    # I and Q at f/2, Q a quarter period behind I plus the phase error.
    with tempfile.TemporaryDirectory() as folder:
        for phase_error in (6.0, -6.0):
            values = run_quadrature(folder, phase_error, 0.2)
            f_vco, period, lag, irr = values["quadrature"]
            close(period, 2e9 / f_vco, 2e-3, "I period")
            if abs(lag / period - (0.25 + phase_error / 360)) > 0.003:
                raise AssertionError(f"Q lags I by {lag / period:.4f} of a period with {phase_error} degrees of error")
            gain = 10 ** (0.2 / 20)
            phasor = gain * complex(math.cos(math.radians(phase_error)), math.sin(math.radians(phase_error)))
            close(irr, 10 * math.log10(abs(1 + phasor) ** 2 / abs(1 - phasor) ** 2), 1e-4, "image rejection")
            if values["rest"] != [0.0, 0.0, 0.0]:
                raise AssertionError(f"clocks do not rest low with iq_en low: {values['rest']}")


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
    good = "point 3 0.8000 1.8000 27.00 2.455e+09 8.9e-01 -121.7 -124.7 -124.7\niq 0.5 0.05 45.1\npoints 1\n"
    result = model_blocks.parse_model_output(good, 1)[0]
    if result["freq"] != 2.455e9 or result["bias"] != -124.7 or result["iq"]["image_rejection_db"] != 45.1:
        raise AssertionError(f"point misread: {result}")
    expect_error(model_blocks.parse_model_output, good.replace("points 1", "points 2"), 1)
    expect_error(model_blocks.parse_model_output, good.replace("2.455e+09", "2.4x5e+09"), 1)
    expect_error(model_blocks.parse_model_output, good.replace(" -124.7\n", "\n"), 1)
    expect_error(model_blocks.parse_model_output, good.replace("iq 0.5 0.05 45.1\n", ""), 1)
    expect_error(model_blocks.parse_model_output, "points 0\n", 1)


# quadrature characterisation

def write_iq(folder, lag_degrees, gain, seed):
    time = uneven_time(11.3e-9, 2e-12, seed)
    angle = 2 * math.pi * FREQ / 2 * time
    in_phase = 0.25 * np.sin(angle + 0.3)
    quadrature = 0.25 * gain * np.sin(angle + 0.3 - math.radians(lag_degrees))
    write_table(folder, "model_iq.txt", {"time": time, "lo_i_p": 0.9 + in_phase, "lo_i_n": 0.9 - in_phase,
                                         "lo_q_p": 0.9 + quadrature, "lo_q_n": 0.9 - quadrature})


def test_iq_fit_known_phase_and_gain_both_signs():
    for lag, gain in ((93.0, 10 ** (0.2 / 20)), (88.0, 10 ** (-0.3 / 20))):
        with tempfile.TemporaryDirectory() as folder:
            write_iq(folder, lag, gain, 7)
            found = model_blocks.iq_fit(folder)
        if abs(found["iq_phase_error_deg"] - (lag - 90)) > 0.01:
            raise AssertionError(f"phase error {found['iq_phase_error_deg']:.4f}, wanted {lag - 90}")
        if abs(found["iq_gain_error_db"] - 20 * math.log10(gain)) > 1e-3:
            raise AssertionError(f"gain error {found['iq_gain_error_db']:.4f} dB")


def test_iq_fit_q_leading_or_missing_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_iq(folder, -90.0, 1.0, 8)
        expect_error(model_blocks.iq_fit, folder)
    with tempfile.TemporaryDirectory() as folder:
        expect_error(model_blocks.iq_fit, folder)


def test_image_rejection_known_answer():
    # 2 degrees and 0.2 dB: |1 + g e^(j phi)|^2 / |1 - g e^(j phi)|^2 = 33.6 dB
    phasor = 10 ** (0.2 / 20) * complex(math.cos(math.radians(2)), math.sin(math.radians(2)))
    wanted = 10 * math.log10(abs(1 + phasor) ** 2 / abs(1 - phasor) ** 2)
    close(wanted, 33.593, 1e-4, "hand value")
    close(model_blocks.image_rejection_db(2.0, 0.2), wanted, 1e-9, "image rejection")
    close(model_blocks.image_rejection_db(-2.0, -0.2), wanted, 1e-3, "image rejection with both errors negative")


# tail gm and bias-line noise

def write_primary(folder, gate_move, current_move, bias_density):
    time = uneven_time(2.46e-9, 2e-12, 9)
    for run in [f"{amp:g}" for amp in model_blocks.PRIMARY_AMPS_V] + ["step"]:
        stepped = run == "step"
        columns = {"time": time}
        for state in range(model_blocks.CORE_STATES):
            columns[f"v{state}"], columns[f"i{state}"] = drive(time, 0.9, 1.2e-12, -3e-3)
            columns[f"d{state}"] = np.full_like(time, 3e-3 + 0.5e-3 * state + (current_move[state] if stepped else 0))
            columns[f"g{state}"] = np.full_like(time, 0.75 + (gate_move if stepped else 0))
        columns["vl"], columns["il"] = drive(time, 0.9, 30e-15, -1e-4)
        write_table(folder, f"model_primary_{run}.txt", columns)
    for state in range(model_blocks.CORE_STATES):
        write_table(folder, f"model_noise_{state}.txt", {"frequency": np.linspace(2e9, 3e9, model_blocks.NOISE_POINTS),
                                                         "si": np.full(model_blocks.NOISE_POINTS, 1.5e-11)})
        write_table(folder, f"model_bias_noise_{state}.txt", {"frequency": np.array([0.9e6, 1.0e6, 1.1e6]),
                                                              "vn": bias_density[state] * np.array([1.1, 1.0, 0.9])},)


def test_primary_fit_tail_gm_and_bias_noise():
    moves = (30e-6, 40e-6, 50e-6, 60e-6)
    densities = (4.6e-9, 4.5e-9, 4.4e-9, 4.3e-9)
    with tempfile.TemporaryDirectory() as folder:
        write_primary(folder, 1.25e-3, moves, densities)
        fit = model_blocks.primary_fit(folder)
        stepped = model_blocks.primary_fit(folder, nominal=False)
    for state in range(model_blocks.CORE_STATES):
        close(fit["core_gm_s"][state], moves[state] / 1.25e-3, 1e-6, f"gm of state {state}")
        close(fit["bias_vn_v"][state], densities[state], 1e-9, f"tail-gate noise of state {state}")
        close(fit["core_itail_a"][state], 3e-3 + 0.5e-3 * state, 1e-6, f"tail current of state {state}")
    if "core_gm_s" in stepped or "bias_vn_v" in stepped:
        raise AssertionError("a stepped condition read the noise and gm runs")


def test_primary_fit_still_gate_or_missing_noise_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_primary(folder, 0.0, (30e-6,) * 4, (4.5e-9,) * 4)
        expect_error(model_blocks.primary_fit, folder)
    with tempfile.TemporaryDirectory() as folder:
        write_primary(folder, 1.25e-3, (30e-6,) * 4, (4.5e-9,) * 4)
        os.remove(os.path.join(folder, "model_bias_noise_2.txt"))
        expect_error(model_blocks.primary_fit, folder)


# comparison and model figures

def test_away_conditions_of_each_corner():
    for vdd, temp, wanted in ((1.8, 27.0, [(1.62, 27.0), (1.98, 27.0), (1.8, 85.0)]),
                              (1.62, -40.0, [(1.98, -40.0), (1.62, 27.0)]),
                              (1.98, 85.0, [(1.62, 85.0), (1.98, 27.0)])):
        found = model.away_conditions(vdd, temp)
        if found != wanted:
            raise AssertionError(f"points away from {vdd} V, {temp} C: {found}, wanted {wanted}")


def modelled_point(code, millivolts, supply, temp, freq, amplitude):
    return {"code": code, "vtune": millivolts / 1000, "vdd": supply, "temp": temp, "freq": freq, "amplitude": amplitude}


def test_compare_picks_largest_magnitude_both_orders():
    own = model.key_of(0, 200, 1.8, 27.0)
    away = model.key_of(3, 800, 1.62, 27.0)
    measured = {own: (2.70e9, 1.0), away: (2.40e9, 0.8)}
    for scale_own, scale_away in (((1.004, 0.95), (0.990, 1.08)), ((0.990, 1.08), (1.004, 0.95))):
        modelled = [modelled_point(0, 200, 1.8, 27.0, 2.70e9 * scale_own[0], 1.0 * scale_own[1]),
                    modelled_point(3, 800, 1.62, 27.0, 2.40e9 * scale_away[0], 0.8 * scale_away[1])]
        freq_errors, amp_errors = model.compare(measured, modelled)
        worst_freq = model.worst(freq_errors, [own, away])
        worst_amp = model.worst(amp_errors, [own, away])
        wanted_freq = own if scale_own[0] < 1 else away
        wanted_amp = own if scale_own[1] > 1 else away
        if worst_freq != wanted_freq or abs(abs(freq_errors[worst_freq]) - 1.0) > 1e-6:
            raise AssertionError(f"worst frequency {worst_freq} {freq_errors[worst_freq]:.4f}%")
        if worst_amp != wanted_amp or abs(abs(amp_errors[worst_amp]) - 8.0) > 1e-6:
            raise AssertionError(f"worst amplitude {worst_amp} {amp_errors[worst_amp]:.4f}%")
        close(freq_errors[own], 100 * (scale_own[0] - 1), 1e-6, "signed frequency error")


def test_compare_missing_point_fails():
    measured = {model.key_of(0, 200, 1.8, 27.0): (2.70e9, 1.0), model.key_of(3, 800, 1.98, 27.0): (2.20e9, 0.8)}
    expect_error(model.compare, measured, [modelled_point(0, 200, 1.8, 27.0, 2.7e9, 1.0)])
    expect_error(model.compare, measured, [modelled_point(0, 200, 1.8, 27.0, 2.7e9, 1.0),
                                           modelled_point(3, 800, 1.98, 85.0, 2.2e9, 0.8)])
    expect_error(model.worst, {}, [])


def model_points(freq_of):
    tunes = (0.2, 0.7, 0.8, 0.9, 1.4)
    quadrature = {"phase_error_deg": 0.4, "gain_error_db": -0.02, "image_rejection_db": 48.9}
    return [{"code": code, "vtune": tune, "freq": freq_of(code, tune), "amplitude": 0.9 + 0.01 * code,
             "pn": -120.0 - 0.1 * code - tune, "leeson": -124.0 + 0.1 * code - tune, "bias": -125.0 - 0.2 * code,
             "iq": quadrature} for code in range(8) for tune in tunes]


def test_model_fit_figures_known_answer():
    # 60 MHz a code, 150 MHz/V falling with vtune
    figures = dict(model_fit.figures_from(model_points(lambda code, tune: 2.8e9 - 60e6 * code - 150e6 * tune)))
    close(figures["kvco_mhz_per_v"], 150.0, 1e-9, "Kvco")
    close(figures["high_edge_ghz"], 2.8 - 0.03, 1e-9, "upper end")
    close(figures["low_edge_ghz"], 2.8 - 0.42 - 0.21, 1e-9, "lower end")
    close(figures["amp_code7_v"], 0.97, 1e-9, "code 7 amplitude")
    close(figures["pn_worst_dbc"], -120.2, 1e-9, "worst phase noise")
    close(figures["pn_leeson_worst_dbc"], -123.5, 1e-9, "worst Leeson term")
    close(figures["pn_bias_worst_dbc"], -125.0, 1e-9, "worst bias-line term")
    close(figures["image_rejection_db"], 48.9, 1e-9, "image rejection")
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
