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
PRIMARY_AMPS_V = (0.6, 0.9, 1.2)
CORE_STATES = 4
BANK_TUNE_MV = (200, 400, 600, 800, 1000, 1200, 1400)
BANK_AMPS_V = (0.6, 1.2, 1.8)
CODES = 8
COIL_POINTS = 9
NOISE_POINTS = 11
SUPPLY_STEP_V = 0.05
TEMP_STEP_C = 10.0
CONDITIONS = ("nominal", "supply", "hot")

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
    ("core_c_per_v", CORE_STATES),
    ("core_c_per_c", CORE_STATES),
    ("core_itail_per_v", CORE_STATES),
    ("core_itail_per_c", CORE_STATES),
    ("noise_freq_hz", NOISE_POINTS),
    ("core_noise_a2_hz", CORE_STATES * NOISE_POINTS),
    ("load_c_f", len(PRIMARY_AMPS_V)),
    ("load_g_s", len(PRIMARY_AMPS_V)),
    ("bank_vtune_v", len(BANK_TUNE_MV)),
    ("bank_amp_v", len(BANK_AMPS_V)),
    ("bank_c_f", CODES * len(BANK_TUNE_MV) * len(BANK_AMPS_V)),
    ("bank_g_s", CODES * len(BANK_TUNE_MV) * len(BANK_AMPS_V)),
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


def condition_header(header, condition):
    """The signoff header, with vdd or the temperature stepped for a sensitivity run."""
    if condition == "nominal":
        return header
    if condition == "supply":
        pattern, step = r"^\.param vdd=([-+0-9.eE]+)[ \t]*$", SUPPLY_STEP_V
        replace = lambda found: f".param vdd={float(found.group(1)) + step:.6g}"
    elif condition == "hot":
        pattern, step = r"^\.temp ([-+0-9.eE]+)[ \t]*$", TEMP_STEP_C
        replace = lambda found: f".temp {float(found.group(1)) + step:.6g}"
    else:
        raise ModelError(f"unknown condition {condition}")
    text, count = re.subn(pattern, replace, header, flags=re.MULTILINE)
    if count != 1:
        raise ModelError(f"header has {count} lines for the {condition} step, expected 1")
    return text


def header_value(header, pattern, what):
    found = re.findall(pattern, header, flags=re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"header gives {len(found)} values of {what}, expected 1")
    return float(found[0])


def run_deck(folder, deck):
    """Run one deck with ngspice in folder and fail on any error in its log."""
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise ModelError(f"{deck} in {folder} failed (exit {status}): {errors[:3]}")
    measure.progress(f"model: {deck} done in {folder}")


def prepare_folder(folder, root, header, netlist, bench_files):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header)
    shutil.copyfile(netlist, os.path.join(folder, "netlist.spice"))
    with open(os.path.join(folder, "levels.spice"), "w") as handle:
        handle.write(spice_levels(root))
    with open(os.path.join(folder, "kit_cells.spice"), "w") as handle:
        handle.write(kit_cells_line())
    for name in bench_files:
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


def primary_fit(folder):
    """Core and load admittances, tail currents and core noise of one condition."""
    columns = ["time"]
    for state in range(CORE_STATES):
        columns += [f"v{state}", f"i{state}", f"d{state}"]
    columns += ["vl", "il"]
    core_c = np.zeros((CORE_STATES, len(PRIMARY_AMPS_V)))
    core_g = np.zeros_like(core_c)
    tail = np.zeros_like(core_c)
    load_c = np.zeros(len(PRIMARY_AMPS_V))
    load_g = np.zeros_like(load_c)
    for column, amp in enumerate(PRIMARY_AMPS_V):
        table = measure.read_table(folder, f"model_primary_{amp:g}.txt", columns)
        time = table["time"]
        for state in range(CORE_STATES):
            core_c[state, column], core_g[state, column] = admittance(time, table[f"v{state}"], table[f"i{state}"])
            tail[state, column] = mean_over_cycles(time, table[f"d{state}"])
        load_c[column], load_g[column] = admittance(time, table["vl"], table["il"])
    noise = []
    frequencies = None
    for state in range(CORE_STATES):
        table = measure.read_table(folder, f"model_noise_{state}.txt", ("frequency", "si"))
        if len(table["frequency"]) != NOISE_POINTS:
            raise ModelError(f"model_noise_{state}.txt has {len(table['frequency'])} points, expected {NOISE_POINTS}")
        frequencies = table["frequency"]
        noise.append(table["si"] ** 2)
    if np.any(tail <= 0):
        raise ModelError("a core state draws no tail current")
    middle = len(PRIMARY_AMPS_V) // 2
    return {
        "core_c_f": core_c,
        "core_g_s": core_g,
        "core_itail_a": tail[:, middle],
        "noise_freq_hz": frequencies,
        "core_noise_a2_hz": np.array(noise),
        "load_c_f": load_c,
        "load_g_s": load_g,
    }


def bank_fit(folder):
    columns = ["time"] + [f"{kind}{code}" for code in range(CODES) for kind in "vi"]
    bank_c = np.zeros((CODES, len(BANK_TUNE_MV), len(BANK_AMPS_V)))
    bank_g = np.zeros_like(bank_c)
    for row, millivolts in enumerate(BANK_TUNE_MV):
        for column, amp in enumerate(BANK_AMPS_V):
            table = measure.read_table(folder, f"model_bank_{millivolts}_{amp:g}.txt", columns)
            for code in range(CODES):
                bank_c[code, row, column], bank_g[code, row, column] = admittance(
                    table["time"], table[f"v{code}"], table[f"i{code}"])
    if np.any(bank_c <= 0):
        raise ModelError("a bank capacitance is not positive")
    return {"bank_c_f": bank_c, "bank_g_s": bank_g}


def characterise(folder, root="."):
    """Simulate the blocks at the signoff corner and write model.params in folder."""
    header, netlist = signoff_inputs()
    vdd = header_value(header, r"^\.param vdd=([-+0-9.eE]+)[ \t]*$", "vdd")
    temp = header_value(header, r"^\.temp ([-+0-9.eE]+)[ \t]*$", "the temperature")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    # one folder a condition, with the coil and bank decks at the corner itself
    places = {condition: os.path.join(folder, condition) for condition in CONDITIONS}
    for condition, place in places.items():
        decks = ("model_primary.sp",) + (("model_coil.sp", "model_bank.sp") if condition == "nominal" else ())
        prepare_folder(place, root, condition_header(header, condition), netlist, decks)

    # coil and secondary at the corner
    nominal = places["nominal"]
    run_deck(nominal, "model_coil.sp")
    coil_columns = ("frequency", "z11re", "z11im", "z21re", "z21im")
    primary_coil = measure.read_table(nominal, "model_coil_primary.txt", coil_columns)
    secondary_coil = measure.read_table(nominal, "model_coil_secondary.txt", ("frequency", "z22re", "z22im", "z12re", "z12im"))
    parameters = coil_fit(primary_coil, secondary_coil)
    run_deck(nominal, "model_bank.sp")
    parameters.update(bank_fit(nominal))

    # primary at the corner and one step of supply and temperature
    fits = {}
    for condition, place in places.items():
        run_deck(place, "model_primary.sp")
        fits[condition] = primary_fit(place)
    parameters.update(fits["nominal"])
    middle = len(PRIMARY_AMPS_V) // 2
    for name, condition, step in (("per_v", "supply", SUPPLY_STEP_V), ("per_c", "hot", TEMP_STEP_C)):
        parameters[f"core_c_{name}"] = (fits[condition]["core_c_f"][:, middle] - fits["nominal"]["core_c_f"][:, middle]) / step
        parameters[f"core_itail_{name}"] = (fits[condition]["core_itail_a"] - fits["nominal"]["core_itail_a"]) / step

    parameters.update({
        "vdd_v": vdd,
        "temp_c": temp,
        "primary_amp_v": PRIMARY_AMPS_V,
        "bank_vtune_v": np.array(BANK_TUNE_MV) / 1000.0,
        "bank_amp_v": BANK_AMPS_V,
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
    results = []
    count = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "point":
            if len(fields) != 8:
                raise ModelError(f"model output line has {len(fields)} fields: {line!r}")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ModelError(f"model output line is garbled: {line!r}")
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"model output line is not finite: {line!r}")
            results.append({
                "code": int(values[0]), "vtune": values[1], "vdd": values[2], "temp": values[3],
                "freq": values[4], "amplitude": values[5], "pn": values[6],
            })
        elif fields[0] == "points":
            count = int(fields[1])
    if count is None or count != expected or len(results) != expected:
        raise ModelError(f"model gave {len(results)} points (summary {count}), expected {expected}")
    for result in results:
        if result["freq"] <= 0:
            raise ModelError(f"model frequency at code {result['code']}, {result['vtune']} V is not positive")
    return results


def corner_conditions(parameters):
    values = read_parameters(parameters)
    return float(values["vdd_v"][0]), float(values["temp_c"][0])
