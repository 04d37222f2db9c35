# Real-number model characterisation

import math
import os
import re
import shutil
import subprocess

import numpy as np

import measure

DRIVE_HZ = 2.44e9
FIT_CYCLES = 2
PRIMARY_AMPS_V = (0.4, 0.8, 1.2)
CORE_STATES = 4
BANK_TUNE_MV = (200, 400, 600, 800, 1000, 1200, 1400)
BANK_AMPS_V = (0.4, 0.9, 1.4)
CODES = 8
COIL_POINTS = 9
NOISE_POINTS = 11
SUPPLY_STEP_V = 0.05
TEMP_STEP_C = 10.0
SUPPLY_RANGE_V = (1.62, 1.98)
TEMP_RANGE_C = (-40.0, 85.0)
BANK_SLOPE_AMP_V = 0.9
BIAS_OFFSET_HZ = 1.0e6
IQ_CYCLES = 4

# Quantities that carry supply and temperature slopes, each with its count.
# The bank's slopes are taken at one secondary amplitude and hold at every other.
SLOPED = (
    ("coil_l1_h", COIL_POINTS),
    ("coil_l2_h", COIL_POINTS),
    ("coil_k", COIL_POINTS),
    ("coil_r1_ohm", COIL_POINTS),
    ("coil_r2_ohm", COIL_POINTS),
    ("core_c_f", CORE_STATES * len(PRIMARY_AMPS_V)),
    ("core_itail_a", CORE_STATES),
    ("load_c_f", len(PRIMARY_AMPS_V)),
    ("load_g_s", len(PRIMARY_AMPS_V)),
    ("bank_c_f", CODES * len(BANK_TUNE_MV)),
    ("bank_g_s", CODES * len(BANK_TUNE_MV)),
)
SLOPE_SUFFIXES = ("per_v_down", "per_v_up", "per_c_down", "per_c_up")

# Every row of the parameter file, in the order that rtl/rubvco_model.sv reads it.
LAYOUT = (
    ("vdd_v", 1),
    ("temp_c", 1),
    ("coil_freq_hz", COIL_POINTS),
    ("coil_l1_h", COIL_POINTS),
    ("coil_l2_h", COIL_POINTS),
    ("coil_k", COIL_POINTS),
    ("coil_r1_ohm", COIL_POINTS),
    ("coil_r2_ohm", COIL_POINTS),
    ("primary_amp_v", len(PRIMARY_AMPS_V)),
    ("core_c_f", CORE_STATES * len(PRIMARY_AMPS_V)),
    ("core_g_s", CORE_STATES * len(PRIMARY_AMPS_V)),
    ("core_itail_a", CORE_STATES),
    ("core_gm_s", CORE_STATES),
    ("bias_vn_v", CORE_STATES),
    ("noise_freq_hz", NOISE_POINTS),
    ("core_noise_a2_hz", CORE_STATES * NOISE_POINTS),
    ("load_c_f", len(PRIMARY_AMPS_V)),
    ("load_g_s", len(PRIMARY_AMPS_V)),
    ("bank_vtune_v", len(BANK_TUNE_MV)),
    ("bank_amp_v", len(BANK_AMPS_V)),
    ("bank_freq_hz", 1),
    ("bank_c_f", CODES * len(BANK_TUNE_MV) * len(BANK_AMPS_V)),
    ("bank_g_s", CODES * len(BANK_TUNE_MV) * len(BANK_AMPS_V)),
) + tuple((f"{name}_{suffix}", count) for name, count in SLOPED for suffix in SLOPE_SUFFIXES) + (
    ("iq_phase_error_deg", 1),
    ("iq_gain_error_db", 1),
)
HEADER = "rubvco_model_parameters"


class ModelError(measure.MeasureError):
    pass


# waveform fits

def phasor(time, signal, freq=DRIVE_HZ, cycles=FIT_CYCLES):
    """Fundamental of signal over the last whole cycles, as a sine-referenced phasor."""
    period = 1.0 / freq
    start = time[-1] - cycles * period
    if start < time[0]:
        raise ModelError(f"record of {(time[-1] - time[0]) * 1e9:.3f} ns is shorter than {cycles} cycles")
    inside = time > start
    if np.count_nonzero(inside) < 16 * cycles:
        raise ModelError(f"only {np.count_nonzero(inside)} samples in {cycles} cycles")

    # integrate over exactly the whole cycles
    window = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    angle = 2.0 * math.pi * freq * window
    sine = np.trapezoid(values * np.sin(angle), window)
    cosine = np.trapezoid(values * np.cos(angle), window)
    scale = 2.0 / (window[-1] - window[0])
    return complex(sine * scale, cosine * scale)


def admittance(time, voltage, current, freq=DRIVE_HZ):
    """Large-signal capacitance and conductance from the fundamental of a drive."""
    volts = phasor(time, voltage, freq)
    if abs(volts) < 1e-3:
        raise ModelError(f"drive fundamental is only {abs(volts) * 1e3:.3f} mV")
    value = phasor(time, current, freq) / volts
    return value.imag / (2.0 * math.pi * freq), value.real


def mean_over_cycles(time, signal, freq=DRIVE_HZ, cycles=FIT_CYCLES):
    start = time[-1] - cycles / freq
    return measure.time_average(time, signal, start, time[-1])


def coil_fit(primary, secondary):
    """Inductances, coupling and series resistance of the open-circuit coil."""
    freq = primary["frequency"]
    if len(freq) != COIL_POINTS or not np.allclose(freq, secondary["frequency"]):
        raise ModelError("coil records do not share the expected frequency grid")
    omega = 2.0 * math.pi * freq
    l1 = primary["z11im"] / omega
    l2 = secondary["z22im"] / omega
    mutual = 0.5 * (primary["z21im"] + secondary["z12im"]) / omega
    if np.any(l1 <= 0) or np.any(l2 <= 0):
        raise ModelError("coil reactance is not inductive")
    coupling = mutual / np.sqrt(l1 * l2)
    if np.any(coupling <= 0) or np.any(coupling >= 1):
        raise ModelError(f"coil coupling {coupling.min():.3f}..{coupling.max():.3f} lies outside 0..1")
    return {
        "coil_freq_hz": freq,
        "coil_l1_h": l1,
        "coil_l2_h": l2,
        "coil_k": coupling,
        "coil_r1_ohm": primary["z11re"],
        "coil_r2_ohm": secondary["z22re"],
    }


# parameter file

def write_parameters(path, parameters, corner):
    lines = [
        f"# Written by post/model_blocks.py from ngspice runs of the blocks at corner {corner}.",
        f"{HEADER} {corner}",
    ]
    for name, count in LAYOUT:
        values = np.atleast_1d(np.asarray(parameters[name], dtype=float)).ravel()
        if len(values) != count:
            raise ModelError(f"{name} has {len(values)} values, the layout wants {count}")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name} holds a non-finite value")
        lines.append(f"{name} {count} " + " ".join(f"{value:.9e}" for value in values))
    lines.append("end 0")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: parameter file missing")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not rows or rows[0][0] != HEADER or len(rows[0]) != 2:
        raise ModelError(f"{path}: first line is not '{HEADER} CORNER'")
    expected = list(LAYOUT) + [("end", 0)]
    if len(rows) - 1 != len(expected):
        raise ModelError(f"{path}: {len(rows) - 1} rows, the layout has {len(expected)}")
    parameters = {"corner": rows[0][1]}
    for number, (row, (name, count)) in enumerate(zip(rows[1:], expected), start=2):
        if row[0] != name:
            raise ModelError(f"{path}: line {number} is {row[0]}, expected {name}")
        if len(row) < 2 or row[1] != str(count) or len(row) != count + 2:
            raise ModelError(f"{path}: line {number} ({name}) does not hold {count} values")
        try:
            values = np.array([float(value) for value in row[2:]])
        except ValueError as error:
            raise ModelError(f"{path}: line {number} ({name}) has a garbled number ({error})")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: line {number} ({name}) holds a non-finite value")
        parameters[name] = values
    return parameters


# characterisation runs

def kit_cells_line():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise ModelError(f"standard-cell netlist {path} missing")
    return f".include {path}\n"


def spice_levels(root):
    """The project's SPICE levels and coil model without their netlist includes."""
    text = []
    for name in ("rubvco_coil.spice", "rubvco_tank.spice", "rubvco_prescaler.spice", "rubvco.spice"):
        path = os.path.join(root, "spice", name)
        if not os.path.isfile(path):
            raise ModelError(f"{path} missing")
        with open(path) as handle:
            text += [line for line in handle if not line.lower().startswith(".include")]
    return "".join(text)


VDD_LINE = r"^\.param vdd=([-+0-9.eE]+)[ \t]*$"
TEMP_LINE = r"^\.temp ([-+0-9.eE]+)[ \t]*$"


def with_conditions(header, vdd=None, temp=None):
    """The signoff header with its supply or temperature line set to another value."""
    for value, pattern, line in ((vdd, VDD_LINE, ".param vdd={:.6g}"), (temp, TEMP_LINE, ".temp {:.6g}")):
        if value is None:
            continue
        header, count = re.subn(pattern, line.format(value), header, flags=re.MULTILINE)
        if count != 1:
            raise ModelError(f"header has {count} lines for '{line.split()[0]}', expected 1")
    return header


def step_conditions(vdd, temp):
    """Supply and temperature steps that stay inside the specified ranges, both ways where both fit."""
    steps = {}
    for kind, centre, step, (low, high) in (("supply", vdd, SUPPLY_STEP_V, SUPPLY_RANGE_V),
                                            ("temp", temp, TEMP_STEP_C, TEMP_RANGE_C)):
        for direction, sign in (("down", -1.0), ("up", 1.0)):
            value = centre + sign * step
            if low - 1e-9 <= value <= high + 1e-9:
                steps[f"{kind}_{direction}"] = (kind, value)
        if f"{kind}_down" not in steps and f"{kind}_up" not in steps:
            raise ModelError(f"no {kind} step from {centre:g} fits inside {low:g}..{high:g}")
    return steps


def sloped_view(fit):
    """The values of one condition that carry slopes, flat, with the bank at its slope amplitude."""
    amps = list(fit["bank_fit_amps"])
    if BANK_SLOPE_AMP_V not in amps:
        raise ModelError(f"the bank was not run at {BANK_SLOPE_AMP_V} V")
    column = amps.index(BANK_SLOPE_AMP_V)
    view = {}
    for name, count in SLOPED:
        values = np.asarray(fit[name], dtype=float)
        if name.startswith("bank_"):
            values = values[:, :, column]
        view[name] = values.ravel()
        if len(view[name]) != count:
            raise ModelError(f"{name} has {len(view[name])} sloped values, expected {count}")
    return view


def slopes(views, centre, steps):
    """Down and up slopes against supply and temperature from the stepped conditions.

    A side that lies outside the specified range takes the slope of the other side.
    """
    result = {}
    for kind, unit in (("supply", "v"), ("temp", "c")):
        for name, _ in SLOPED:
            found = {}
            for direction in ("down", "up"):
                condition = f"{kind}_{direction}"
                if condition not in steps:
                    continue
                if condition not in views:
                    raise ModelError(f"the {condition} condition was not characterised")
                step = steps[condition][1] - centre[kind]
                found[direction] = (views[condition][name] - views["nominal"][name]) / step
            if not found:
                raise ModelError(f"no {kind} step for {name}")
            result[f"{name}_per_{unit}_down"] = found.get("down", found.get("up"))
            result[f"{name}_per_{unit}_up"] = found.get("up", found.get("down"))
    return result


def header_value(header, pattern, what):
    found = re.findall(pattern, header, flags=re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"header gives {len(found)} values of {what}, expected 1")
    return float(found[0])


def run_deck(folder, deck, flags=()):
    """Run one deck with ngspice in folder, with control variables set, and fail on any error in its log."""
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    command = ["ngspice", "-b"] + [f"-D{flag}=1" for flag in flags] + [deck]
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise ModelError(f"{deck} in {folder} failed (exit {status}): {errors[:3]}")
    measure.progress(f"model: {deck} done in {folder}")


GENERATED_FILES = ("header.spice", "netlist.spice", "levels.spice", "kit_cells.spice")


def bench_includes(root, decks):
    """The decks and every bench file that they include, directly or through another bench file."""
    found = []
    waiting = list(decks)
    while waiting:
        name = waiting.pop(0)
        if name in found or name in GENERATED_FILES:
            continue
        path = os.path.join(root, "benches", name)
        if not os.path.isfile(path):
            raise ModelError(f"bench file {path} missing")
        found.append(name)
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".include" and "/" not in words[1]:
                    waiting.append(words[1])
    return found


def prepare_folder(folder, root, header, netlist, decks):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header)
    shutil.copyfile(netlist, os.path.join(folder, "netlist.spice"))
    with open(os.path.join(folder, "levels.spice"), "w") as handle:
        handle.write(spice_levels(root))
    with open(os.path.join(folder, "kit_cells.spice"), "w") as handle:
        handle.write(kit_cells_line())

    # copy the decks with the harness files they include
    for name in bench_includes(root, decks):
        shutil.copyfile(os.path.join(root, "benches", name), os.path.join(folder, name))


def signoff_inputs():
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name, "")
        if not path or not os.path.isfile(path):
            raise ModelError(f"{name} is not set to a file")
        paths[name] = path
    with open(paths["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    return header, paths["SIGNOFF_NETLIST"]


def primary_fit(folder, nominal=True):
    """Core and load admittances and tail currents of one condition, with the noise and gm at the corner."""
    columns = ["time"]
    for state in range(CORE_STATES):
        columns += [f"v{state}", f"i{state}", f"d{state}", f"g{state}"]
    columns += ["vl", "il"]
    core_c = np.zeros((CORE_STATES, len(PRIMARY_AMPS_V)))
    core_g = np.zeros_like(core_c)
    tail = np.zeros_like(core_c)
    gate = np.zeros_like(core_c)
    load_c = np.zeros(len(PRIMARY_AMPS_V))
    load_g = np.zeros_like(load_c)
    for column, amp in enumerate(PRIMARY_AMPS_V):
        table = measure.read_table(folder, f"model_primary_{amp:g}.txt", columns)
        time = table["time"]
        for state in range(CORE_STATES):
            core_c[state, column], core_g[state, column] = admittance(time, table[f"v{state}"], table[f"i{state}"])
            tail[state, column] = mean_over_cycles(time, table[f"d{state}"])
            gate[state, column] = mean_over_cycles(time, table[f"g{state}"])
        load_c[column], load_g[column] = admittance(time, table["vl"], table["il"])
    if np.any(tail <= 0):
        raise ModelError("a core state draws no tail current")
    middle = len(PRIMARY_AMPS_V) // 2
    fit = {
        "core_c_f": core_c,
        "core_g_s": core_g,
        "core_itail_a": tail[:, middle],
        "load_c_f": load_c,
        "load_g_s": load_g,
    }
    if not nominal:
        return fit

    # tail gm from the stepped tail gate at the middle amplitude
    table = measure.read_table(folder, "model_primary_step.txt", columns)
    gm = np.zeros(CORE_STATES)
    for state in range(CORE_STATES):
        moved = mean_over_cycles(table["time"], table[f"g{state}"]) - gate[state, middle]
        if abs(moved) < 1e-4:
            raise ModelError(f"model_primary_step: the tail gate of state {state} moved only {moved * 1e3:.4f} mV")
        gm[state] = (mean_over_cycles(table["time"], table[f"d{state}"]) - tail[state, middle]) / moved
    if np.any(gm <= 0):
        raise ModelError(f"a tail gm is not positive ({gm})")

    # core noise near the carrier and tail-gate noise at the offset
    noise = []
    frequencies = None
    bias = np.zeros(CORE_STATES)
    for state in range(CORE_STATES):
        table = measure.read_table(folder, f"model_noise_{state}.txt", ("frequency", "si"))
        if len(table["frequency"]) != NOISE_POINTS:
            raise ModelError(f"model_noise_{state}.txt has {len(table['frequency'])} points, expected {NOISE_POINTS}")
        frequencies = table["frequency"]
        noise.append(table["si"] ** 2)
        table = measure.read_table(folder, f"model_bias_noise_{state}.txt", ("frequency", "vn"), minimum_rows=2)
        if not table["frequency"][0] <= BIAS_OFFSET_HZ <= table["frequency"][-1]:
            raise ModelError(f"model_bias_noise_{state}.txt does not span {BIAS_OFFSET_HZ / 1e6:g} MHz")
        bias[state] = np.interp(BIAS_OFFSET_HZ, table["frequency"], table["vn"])
    if np.any(bias <= 0):
        raise ModelError("a tail gate shows no noise")
    fit.update({
        "core_gm_s": gm,
        "bias_vn_v": bias,
        "noise_freq_hz": frequencies,
        "core_noise_a2_hz": np.array(noise),
    })
    return fit


def bank_fit(folder, amps=BANK_AMPS_V):
    columns = ["time"] + [f"{kind}{code}" for code in range(CODES) for kind in "vi"]
    bank_c = np.zeros((CODES, len(BANK_TUNE_MV), len(amps)))
    bank_g = np.zeros_like(bank_c)
    for row, millivolts in enumerate(BANK_TUNE_MV):
        for column, amp in enumerate(amps):
            table = measure.read_table(folder, f"model_bank_{millivolts}_{amp:g}.txt", columns)
            for code in range(CODES):
                bank_c[code, row, column], bank_g[code, row, column] = admittance(
                    table["time"], table[f"v{code}"], table[f"i{code}"])
    if np.any(bank_c <= 0):
        raise ModelError("a bank capacitance is not positive")
    return {"bank_c_f": bank_c, "bank_g_s": bank_g, "bank_fit_amps": tuple(amps)}


def coil_run_fit(folder):
    primary = measure.read_table(folder, "model_coil_primary.txt", ("frequency", "z11re", "z11im", "z21re", "z21im"))
    secondary = measure.read_table(folder, "model_coil_secondary.txt", ("frequency", "z22re", "z22im", "z12re", "z12im"))
    return coil_fit(primary, secondary)


def image_rejection_db(phase_error_deg, gain_error_db):
    """Image rejection of a quadrature pair with the given phase and gain errors."""
    gain = 10.0 ** (gain_error_db / 20.0)
    cosine = math.cos(math.radians(phase_error_deg))
    return 10.0 * math.log10((1.0 + 2.0 * gain * cosine + gain ** 2) / (1.0 - 2.0 * gain * cosine + gain ** 2))


def iq_fit(folder, freq=DRIVE_HZ):
    """Phase error of Q against I (positive when Q lags by more than 90 degrees) and gain error of Q."""
    table = measure.read_table(folder, "model_iq.txt", ("time", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n"))
    time = table["time"]
    half = 0.5 * freq
    in_phase = phasor(time, table["lo_i_p"] - table["lo_i_n"], half, IQ_CYCLES)
    quadrature = phasor(time, table["lo_q_p"] - table["lo_q_n"], half, IQ_CYCLES)
    if abs(in_phase) < 1e-2 or abs(quadrature) < 1e-2:
        raise ModelError(f"model_iq: no output at f/2 (I {abs(in_phase) * 1e3:.2f} mV, Q {abs(quadrature) * 1e3:.2f} mV)")

    # The phasor angle grows with lead, so Q's lag is I's angle minus Q's.
    lag = math.degrees(math.atan2(in_phase.imag, in_phase.real) - math.atan2(quadrature.imag, quadrature.real))
    lag = (lag + 180.0) % 360.0 - 180.0
    error = lag - 90.0
    if abs(error) > 45.0:
        raise ModelError(f"model_iq: Q lags I by {lag:.2f} degrees, not near 90")
    return {"iq_phase_error_deg": error, "iq_gain_error_db": 20.0 * math.log10(abs(quadrature) / abs(in_phase))}


def characterise(folder, root="."):
    """Simulate the blocks at the signoff corner and at steps around it, and write model.params in folder."""
    header, netlist = signoff_inputs()
    vdd = header_value(header, VDD_LINE, "vdd")
    temp = header_value(header, TEMP_LINE, "the temperature")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    steps = step_conditions(vdd, temp)
    measure.progress(f"model: corner {corner} at {vdd:g} V, {temp:g} C, steps " + ", ".join(
        f"{name} ({value:g})" for name, (_, value) in steps.items()))

    # one folder a condition, the corner's own first
    headers = {"nominal": header}
    for name, (kind, value) in steps.items():
        headers[name] = with_conditions(header, **({"vdd": value} if kind == "supply" else {"temp": value}))
    decks = ("model_coil.sp", "model_bank.sp", "model_primary.sp")
    views = {}
    for name, text in headers.items():
        place = os.path.join(folder, name)
        stepped = name != "nominal"
        prepare_folder(place, root, text, netlist, decks)

        # A stepped condition runs the bank at one amplitude and skips the noise and gm runs.
        for deck in decks:
            run_deck(place, deck, ("step_run",) if stepped else ())
        fit = coil_run_fit(place)
        fit.update(bank_fit(place, (BANK_SLOPE_AMP_V,) if stepped else BANK_AMPS_V))
        fit.update(primary_fit(place, nominal=not stepped))
        views[name] = sloped_view(fit)
        if not stepped:
            parameters = {key: value for key, value in fit.items() if key != "bank_fit_amps"}
    parameters.update(slopes(views, {"supply": vdd, "temp": temp}, steps))

    # quadrature divider driven by the buffer at the corner
    place = os.path.join(folder, "nominal")
    if not re.search(r"^\.subckt\s+rubvco_iqdiv\b", open(netlist).read(), flags=re.MULTILINE | re.IGNORECASE):
        raise ModelError("the signoff netlist holds no rubvco_iqdiv, so the quadrature outputs cannot be characterised")
    prepare_folder(place, root, header, netlist, ("model_iq.sp",))
    run_deck(place, "model_iq.sp")
    parameters.update(iq_fit(place))
    measure.progress(f"model: Q lags I by 90 {parameters['iq_phase_error_deg']:+.3f} degrees, gain error "
                     f"{parameters['iq_gain_error_db']:+.4f} dB, image rejection "
                     f"{image_rejection_db(parameters['iq_phase_error_deg'], parameters['iq_gain_error_db']):.2f} dB")

    parameters.update({
        "vdd_v": vdd,
        "temp_c": temp,
        "primary_amp_v": PRIMARY_AMPS_V,
        "bank_vtune_v": np.array(BANK_TUNE_MV) / 1000.0,
        "bank_amp_v": BANK_AMPS_V,
        "bank_freq_hz": DRIVE_HZ,
    })
    path = os.path.join(folder, "model.params")
    write_parameters(path, parameters, corner)
    measure.progress(f"model: parameters of corner {corner} written to {path}")
    return path


# model runs

def run_model(folder, parameters, points, root="."):
    """Evaluate rtl/rubvco_model.sv at (code, vtune, vdd, temp) points in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found")
    points_path = os.path.join(folder, "model_points.txt")
    with open(points_path, "w") as handle:
        for code, tune, supply, celsius in points:
            handle.write(f"{code} {tune:.6f} {supply:.6f} {celsius:.6f}\n")
    image = os.path.abspath(os.path.join(folder, "model_points.vvp"))
    compile_command = [
        "iverilog", "-g2012", "-o", image,
        f"-Pmodel_points_tb.PARAMS=\"{os.path.abspath(parameters)}\"",
        f"-Pmodel_points_tb.POINTS=\"{os.path.abspath(points_path)}\"",
        os.path.join(root, "benches", "model_points_tb.sv"),
        os.path.join(root, "rtl", "rubvco_model.sv"),
    ]
    built = subprocess.run(compile_command, capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelError(f"iverilog failed: {built.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0 or "FATAL" in ran.stdout or "FATAL" in ran.stderr:
        raise ModelError(f"model run failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return parse_model_output(ran.stdout, len(points))


def parse_model_output(text, expected):
    """Points and the quadrature line printed by benches/model_points_tb.sv."""
    results = []
    count = None
    quadrature = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("point", "points", "iq"):
            continue
        wanted = {"point": 10, "points": 2, "iq": 4}[fields[0]]
        if len(fields) != wanted:
            raise ModelError(f"model output line has {len(fields)} fields, expected {wanted}: {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"model output line is garbled: {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"model output line is not finite: {line!r}")
        if fields[0] == "point":
            results.append({
                "code": int(values[0]), "vtune": values[1], "vdd": values[2], "temp": values[3],
                "freq": values[4], "amplitude": values[5], "pn": values[6], "leeson": values[7], "bias": values[8],
            })
        elif fields[0] == "iq":
            quadrature = {"phase_error_deg": values[0], "gain_error_db": values[1], "image_rejection_db": values[2]}
        else:
            count = int(values[0])
    if count is None or count != expected or len(results) != expected:
        raise ModelError(f"model gave {len(results)} points (summary {count}), expected {expected}")
    if quadrature is None:
        raise ModelError("model output has no quadrature line")
    for result in results:
        if result["freq"] <= 0:
            raise ModelError(f"model frequency at code {result['code']}, {result['vtune']} V is not positive")
        result["iq"] = quadrature
    return results


def corner_conditions(parameters):
    values = read_parameters(parameters)
    return float(values["vdd_v"][0]), float(values["temp_c"][0])
