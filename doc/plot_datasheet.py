# Datasheet plots from a signoff run
#
# Usage: python3 doc/plot_datasheet.py build/signoff/rubvco
# Writes doc/datasheet_*.png from the records that the run left in its folder,
# and the results table of doc/datasheet.md from the run's values.

import csv
import functools
import os
import re
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "post"))

import measure  # noqa: E402
import model_blocks  # noqa: E402

CODES = range(8)
CORNERS = ("tt", "ss_cold", "ff_hot")
TUNES = np.round(np.arange(0.2, 1.4001, 0.05), 4)
SIZE = (5.0, 3.2)
DPI = 100


def finish(figure, axes, output, xlabel, ylabel, title, legend):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(**legend)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise measure.MeasureError(f"{folder} missing: the run has no {bench} records at {corner}")
    return folder


@functools.lru_cache(maxsize=None)
def model_curves(run, corner):
    """Model frequency at every code over the tuning range, from the run's parameters."""
    parameters = os.path.join(bench_folder(run, "model_fit", corner), "model.params")
    vdd, temp = model_blocks.corner_conditions(parameters)
    points = [(code, tune, vdd, temp) for code in CODES for tune in TUNES]
    with tempfile.TemporaryDirectory() as folder:
        results = model_blocks.run_model(folder, parameters, points, ROOT)
    curves = {code: np.zeros(len(TUNES)) for code in CODES}
    for result in results:
        curves[result["code"]][list(TUNES).index(round(result["vtune"], 4))] = result["freq"] / 1e9
    return curves


def tank_frequency(folder, name):
    table = measure.read_table(folder, name, ("time", "tank_p", "tank_n"), prefix=None)
    start, stop = measure.last_half(table["time"])
    return measure.frequency(table["time"], table["tank_p"] - table["tank_n"], start, stop, what=name) / 1e9


def transistor_points(run, corner):
    points = []
    sweep = bench_folder(run, "sweep", corner)
    for code in CODES:
        for millivolts in (200, 1400):
            points.append((code, millivolts / 1000, tank_frequency(sweep, f"sweep_{code}_{millivolts}_diff.txt")))
    circuit = os.path.join(bench_folder(run, "model", corner), "circuit")
    for code in (0, 3, 7):
        points.append((code, 0.8, tank_frequency(circuit, f"model_circuit_{code}_800.txt")))
    return points


def plot_tuning(run, output):
    curves = model_curves(run, "tt")
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    for code in CODES:
        axes.plot(TUNES, curves[code], color=colours[code], label=f"code {code}")
    for code, tune, freq in transistor_points(run, "tt"):
        axes.plot(tune, freq, "o", color=colours[code], markersize=4, markeredgecolor="black", markeredgewidth=0.5)
    axes.axhspan(2.40, 2.4835, color="grey", alpha=0.2, linewidth=0)
    finish(figure, axes, output, "vtune (V)", "frequency (GHz)",
           "tt: model lines, extracted-core transistor points", {"fontsize": 6, "ncol": 4, "loc": "upper right"})


def plot_kvco(run, output):
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    curves = model_curves(run, "tt")
    for code in CODES:
        slope = np.abs(np.gradient(curves[code], TUNES)) * 1e3
        axes.plot(TUNES, slope, color=colours[code], label=f"code {code}")
    finish(figure, axes, output, "vtune (V)", "|Kvco| (MHz/V)",
           "tt: model", {"fontsize": 6, "ncol": 4})


def printed_figures(run, bench, corner, log_name):
    """The "name = value" lines that a bench printed into one of its logs at one corner."""
    log = os.path.join(bench_folder(run, bench, corner), log_name)
    if not os.path.isfile(log):
        raise measure.MeasureError(f"{log} missing")
    values = {}
    with open(log) as handle:
        for line in handle:
            found = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
            if found:
                values[found.group(1)] = float(found.group(2))
    return values


def phase_noise_figures(run, corner):
    values = {}
    for name, value in printed_figures(run, "phase_noise", corner, "post.log").items():
        found = re.match(r"^pn_(\d)_(\d+)$", name)
        if found:
            values[(int(found.group(1)), int(found.group(2)))] = value
    if len(values) != 16:
        raise measure.MeasureError(f"phase_noise at {corner} printed {len(values)} points, expected 16")
    return values


def plot_phase_noise(run, output):
    figure, axes = plt.subplots(figsize=SIZE)
    markers = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
    for corner in CORNERS:
        values = phase_noise_figures(run, corner)
        for millivolts, fill in ((200, "full"), (1400, "none")):
            axes.plot(list(CODES), [values[(code, millivolts)] for code in CODES], markers[corner],
                      fillstyle=fill, label=f"{corner}, {millivolts / 1000:.1f} V")
    axes.axhline(-110, color="red", linewidth=1)
    finish(figure, axes, output, "band code", "L(1 MHz) (dBc/Hz)",
           "Leeson-form estimate, extracted core", {"fontsize": 6, "ncol": 3})


def plot_startup(run, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, style in (("tt", "-"), ("ss_cold", "--")):
        folder = bench_folder(run, "startup", corner)
        for code in (0, 7):
            table = measure.read_table(folder, f"startup_{code}.txt", ("time", "tank_p", "tank_n", "en"))
            time = table["time"]
            tank = table["tank_p"] - table["tank_n"]
            edge = measure.crossings(time, table["en"], 0.5 * np.max(table["en"]))[0]
            if not len(edge):
                raise measure.MeasureError(f"startup_{code}.txt at {corner}: en never rises")
            swings, starts, _ = measure.cycle_swings(time, tank, edge[0], time[-1])
            keep = starts - edge[0] <= 60e-9
            axes.plot((starts[keep] - edge[0]) * 1e9, 0.5 * swings[keep], style, label=f"{corner}, code {code}")
    finish(figure, axes, output, "time after en rises (ns)", "primary amplitude (V peak)",
           "start-up envelope, extracted core", {"fontsize": 6})


def plot_iq(run, output):
    folder = bench_folder(run, "iq", "tt")
    table = measure.read_table(folder, "iq_toggle.txt", ("time", "lo_p", "lo_n", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n"))
    time = table["time"]
    keep = time >= time[-1] - 2.5e-9
    start = time[keep][0]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((time[keep] - start) * 1e9, (table["lo_p"] - table["lo_n"])[keep], color="grey", linewidth=0.8, label="lo")
    axes.plot((time[keep] - start) * 1e9, (table["lo_i_p"] - table["lo_i_n"])[keep], label="lo_i")
    axes.plot((time[keep] - start) * 1e9, (table["lo_q_p"] - table["lo_q_n"])[keep], label="lo_q")
    finish(figure, axes, output, "time (ns)", "differential output (V)",
           "tt, code 3, vtune 0.8 V: extracted core, bank and quadrature generator", {"fontsize": 6})


def figure_of(values, name, where):
    if name not in values:
        raise measure.MeasureError(f"{where} has no figure {name}")
    return values[name]


def corner_table(run):
    """Quadrature accuracy, power in each LO mode and LO common mode at each corner."""
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    rows = (
        ("Phase error of Q against I, largest (deg)", "iq", "phase_error_deg", "{:.2f}", 1),
        ("Image rejection, least (dB)", "iq", "irr_db", "{:.1f}", 1),
        ("I and Q swing, least (V peak to peak)", "iq", "swing_vpp", "{:.3f}", 1),
        ("Power, code 3, quadrature LO on (mW)", "top", "power_mw", "{:.2f}", 1),
        ("Power, code 3, direct LO alone (mW)", "top", "power_direct_mw", "{:.2f}", 1),
        ("Power, code 7, quadrature LO on (mW)", "supply", "power_code7_iq1_mw", "{:.2f}", 1),
        ("Power, code 7, direct LO alone (mW)", "supply", "power_code7_iq0_mw", "{:.2f}", 1),
        ("Supply current, code 7, quadrature LO on (mA)", "supply", "current_code7_iq1_ma", "{:.2f}", 1),
        ("Supply current, code 7, direct LO alone (mA)", "supply", "current_code7_iq0_ma", "{:.2f}", 1),
        ("Supply current, code 3, en low (mA)", "supply", "current_en_low_ma", "{:.2f}", 1),
        ("Supply current, ibias removed (mA)", "supply", "current_no_ibias_ma", "{:.3f}", 1),
        ("LO common mode on lo_p and lo_n (V)", "top", "lo_common_mode_v", "{:.3f}", 1),
        ("Quadrature generator current, iq_en high (mA)", "iq_block", "current_ma", "{:.2f}", 1),
        ("Quadrature generator current, iq_en low (uA)", "iq_block", "off_current_ua", "{:.3f}", 1),
    )
    for label, bench, name, form, scale in rows:
        cells = []
        for corner in CORNERS:
            # the supply deck prints its own figures, the others through their post scripts
            values = printed_figures(run, bench, corner, "run.log" if bench == "supply" else "post.log")
            cells.append(form.format(scale * figure_of(values, name, f"{bench} at {corner}")))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


TABLE_START = "<!-- results table: written by doc/plot_datasheet.py from the run's spec/values.csv -->"
TABLE_END = "<!-- end of results table -->"
CORNER_START = "<!-- corner table: written by doc/plot_datasheet.py from the run's records -->"
CORNER_END = "<!-- end of corner table -->"
SOURCES = {
    "model_fit": "model",
    "phase_noise": "extracted core and bank, other blocks schematic",
    "startup": "extracted core and bank, other blocks schematic",
    "pushing": "extracted core and bank, other blocks schematic",
    "modes": "extracted core and bank, other blocks schematic",
    "iq_block": "extracted quadrature generator",
    "symmetry": "extracted core and bank",
    "current_density": "drawn core (GDS)",
    "model": "model against extracted core",
    "logic": "RTL around the model (Icarus)",
    "flow": "routed logic (sky130hd)",
    "coil": "coil model",
    "prescaler_op": "schematic (bias, buffer, prescaler)",
    "bank_op": "extracted bank",
}


def spec_rows():
    rows = []
    for path in ("signoff/rubvco.limits.toml", "signoff/rubvco.toml"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def results_table(run):
    """One line a row: its worst value over every corner and sample of the run."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path} missing")
    values = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            try:
                values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
            except (KeyError, ValueError):
                raise measure.MeasureError(f"{path}: unreadable line {entry}")
    lines = ["| Row | Limit | Result | Margin | Where | Source |", "|---|---|---|---|---|---|"]
    for row in spec_rows():
        name = row["name"]
        if name not in values:
            raise measure.MeasureError(f"{path} has no value for row {name}")
        where, value = min(values[name], key=lambda item: margin(row, item[1]))
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, "extracted core, bank and quadrature generator, other blocks schematic")
        label = f"{name} (stretch)" if row.get("stretch") else name
        lines.append(f"| {label} | {limit_text(row)} | {value:.4g} | {margin(row, value):.3g} | {where} | {source} |")
    return "\n".join(lines)


def replace_block(text, start, end, body, path):
    if text.count(start) != 1 or text.count(end) != 1:
        raise measure.MeasureError(f"{path} lacks the markers {start}")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return head + start + "\n" + body + "\n" + end + tail


def write_table(run):
    path = os.path.join(ROOT, "doc", "datasheet.md")
    with open(path) as handle:
        text = handle.read()
    text = replace_block(text, TABLE_START, TABLE_END, results_table(run), path)
    text = replace_block(text, CORNER_START, CORNER_END, corner_table(run), path)
    with open(path, "w") as handle:
        handle.write(text)
    measure.progress(f"plot_datasheet: wrote the results and corner tables of {path}")


def main():
    if len(sys.argv) != 2:
        print("usage: plot_datasheet.py RUN_FOLDER", file=sys.stderr)
        sys.exit(2)
    run = sys.argv[1]
    plots = (
        ("datasheet_tuning.png", plot_tuning),
        ("datasheet_kvco.png", plot_kvco),
        ("datasheet_phase_noise.png", plot_phase_noise),
        ("datasheet_startup.png", plot_startup),
        ("datasheet_iq.png", plot_iq),
    )
    try:
        for name, plot in plots:
            output = os.path.join(ROOT, "doc", name)
            plot(run, output)
            measure.progress(f"plot_datasheet: wrote {output}")
        write_table(run)
    except measure.MeasureError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
