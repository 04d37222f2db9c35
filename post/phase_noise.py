# Leeson phase-noise estimate

import math

import numpy as np

import measure

POINTS = tuple((code, millivolts) for code in range(8) for millivolts in (200, 1400))
OFFSET_HZ = 1e6


def loaded_tank(folder, label):
    table = measure.read_table(folder, f"pn_{label}_ac.txt", ("frequency", "zre", "zim"))
    frequency = table["frequency"]
    magnitude = np.hypot(table["zre"], table["zim"])

    # find the peak
    peak = int(np.argmax(magnitude))
    resistance = float(magnitude[peak])
    if resistance <= 0:
        raise measure.MeasureError(f"pn_{label}_ac: impedance is zero")
    half_power = resistance / math.sqrt(2.0)

    # interpolate the 3 dB points on each side
    below = np.nonzero(magnitude[:peak] < half_power)[0]
    above = np.nonzero(magnitude[peak:] < half_power)[0]
    if not len(below) or not len(above):
        raise measure.MeasureError(f"pn_{label}_ac: the sweep does not reach 3 dB below the peak on both sides")
    left = below[-1]
    lower = np.interp(half_power, magnitude[left:left + 2], frequency[left:left + 2])
    right = peak + above[0]
    upper = np.interp(half_power, magnitude[right - 1:right + 1][::-1], frequency[right - 1:right + 1][::-1])
    quality = frequency[peak] / (upper - lower)
    return resistance, float(frequency[peak]), float(quality)


def noise_density(folder, label, oscillation):
    table = measure.read_table(folder, f"pn_{label}_noise.txt", ("frequency", "si"))
    frequency = table["frequency"]
    if not frequency[0] <= oscillation <= frequency[-1]:
        raise measure.MeasureError(f"pn_{label}_noise: {oscillation/1e9:.4f} GHz lies outside the noise sweep")
    return float(np.interp(oscillation, frequency, table["si"])) ** 2


def measure_point(folder, code, millivolts, temperature):
    label = f"{code}_{millivolts}"

    # run the transient for amplitude and frequency
    table = measure.read_table(folder, f"pn_{label}_tran.txt", ("time", "tank_p", "tank_n"))
    time = table["time"]
    tank = table["tank_p"] - table["tank_n"]
    start, stop = measure.last_half(time)
    oscillation = measure.frequency(time, tank, start, stop, what=f"pn_{label}_tran tank")
    amplitude = measure.amplitude(time, tank, start, stop)

    # combine with the tank and the core noise
    resistance, _, quality = loaded_tank(folder, label)
    current_noise = noise_density(folder, label, oscillation)
    thermal = measure.BOLTZMANN * temperature
    factor = 1.0 + current_noise * resistance / (4.0 * thermal)
    power = amplitude ** 2 / (2.0 * resistance)
    shaping = 1.0 + (oscillation / (2.0 * quality * OFFSET_HZ)) ** 2
    noise = 10.0 * math.log10(2.0 * factor * thermal / power * shaping)
    return {
        "code": code,
        "mv": millivolts,
        "pn": noise,
        "f_ghz": oscillation / 1e9,
        "noise_factor": factor,
        "ql": quality,
        "rp_ohm": resistance,
        "ps_mw": power * 1e3,
    }


def run(folder):
    temperature = measure.temperature_kelvin()
    measure.progress(f"phase_noise: {len(POINTS)} points at {temperature:.2f} K in {folder}")

    # estimate every code at both tuning ends
    points = []
    for code, millivolts in POINTS:
        point = measure_point(folder, code, millivolts, temperature)
        measure.progress(
            f"phase_noise: code {code} vtune {millivolts} mV: {point['pn']:.2f} dBc/Hz at {point['f_ghz']:.4f} GHz, "
            f"F {point['noise_factor']:.3f}, QL {point['ql']:.2f}, Rp {point['rp_ohm']:.1f} ohm, Ps {point['ps_mw']:.4f} mW")
        points.append(point)

    # report the worst point with its terms, then every estimate
    worst = max(points, key=lambda point: point["pn"])
    figures = [("pn_1mhz_dbc", worst["pn"])]
    figures += [(f"worst_{name}", worst[name]) for name in ("code", "mv", "f_ghz", "noise_factor", "ql", "rp_ohm", "ps_mw")]
    figures += [(f"pn_{point['code']}_{point['mv']}", point["pn"]) for point in points]
    return figures


if __name__ == "__main__":
    measure.main(run)
