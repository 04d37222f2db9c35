# Leeson phase-noise estimate with the bias-line term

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


def bias_density(folder, label):
    table = measure.read_table(folder, f"pn_{label}_bias.txt", ("frequency", "vn"), minimum_rows=2)
    frequency = table["frequency"]
    if not frequency[0] <= OFFSET_HZ <= frequency[-1]:
        raise measure.MeasureError(f"pn_{label}_bias: the noise sweep does not span {OFFSET_HZ / 1e6:g} MHz")
    return float(np.interp(OFFSET_HZ, frequency, table["vn"]))


def running(folder, label, run):
    """Frequency, amplitude, tail gate and tail current of one transient."""
    name = f"pn_{label}_{run}"
    table = measure.read_table(folder, f"{name}.txt", ("time", "tank_p", "tank_n", "bias_tail", "tail_current"))
    time = table["time"]
    tank = table["tank_p"] - table["tank_n"]
    start, stop = measure.last_half(time)
    oscillation = measure.frequency(time, tank, start, stop, what=f"{name} tank")
    amplitude = measure.amplitude(time, tank, start, stop)
    gate = measure.time_average(time, table["bias_tail"], start, stop)
    current = measure.time_average(time, table["tail_current"], start, stop)
    if current <= 0:
        raise measure.MeasureError(f"{name}: the replica draws no tail current ({current * 1e3:.4f} mA)")
    return oscillation, amplitude, gate, current


def bias_term(density, hz_per_amp, transconductance, offset=OFFSET_HZ):
    """Narrowband FM from the tail-gate noise: L = 10 log10[(K_I gm v_n / df)^2 / 2]."""
    deviation = hz_per_amp * transconductance * density
    if deviation == 0:
        raise measure.MeasureError("the tail gate moves no frequency, so the bias-line term is undefined")
    return 10.0 * math.log10(0.5 * (deviation / offset) ** 2)


def power_sum(*levels):
    return 10.0 * math.log10(sum(10.0 ** (level / 10.0) for level in levels))


def measure_point(folder, code, millivolts, temperature):
    label = f"{code}_{millivolts}"

    # take amplitude and frequency from the running oscillator
    oscillation, amplitude, gate, current = running(folder, label, "tran")

    # combine with the tank and the core noise
    resistance, _, quality = loaded_tank(folder, label)
    current_noise = noise_density(folder, label, oscillation)
    thermal = measure.BOLTZMANN * temperature
    factor = 1.0 + current_noise * resistance / (4.0 * thermal)
    power = amplitude ** 2 / (2.0 * resistance)
    shaping = 1.0 + (oscillation / (2.0 * quality * OFFSET_HZ)) ** 2
    leeson = 10.0 * math.log10(2.0 * factor * thermal / power * shaping)

    # frequency and current against the stepped tail gate
    stepped, _, stepped_gate, stepped_current = running(folder, label, "step")
    if abs(stepped_gate - gate) < 1e-4:
        raise measure.MeasureError(f"pn_{label}_step: the tail gate moved only {(stepped_gate - gate) * 1e3:.4f} mV")
    if abs(stepped_current - current) < 1e-7:
        raise measure.MeasureError(f"pn_{label}_step: the tail current moved only {(stepped_current - current) * 1e6:.4f} uA")
    hz_per_amp = (stepped - oscillation) / (stepped_current - current)
    transconductance = (stepped_current - current) / (stepped_gate - gate)

    # add the bias line as narrowband FM
    density = bias_density(folder, label)
    bias = bias_term(density, hz_per_amp, transconductance)
    return {
        "code": code,
        "mv": millivolts,
        "pn": power_sum(leeson, bias),
        "leeson": leeson,
        "bias": bias,
        "f_ghz": oscillation / 1e9,
        "noise_factor": factor,
        "ql": quality,
        "rp_ohm": resistance,
        "ps_mw": power * 1e3,
        "ki_mhz_per_ma": hz_per_amp / 1e9,
        "gm_ms": transconductance * 1e3,
        "vn_nv": density * 1e9,
        "itail_ma": current * 1e3,
    }


def run(folder):
    temperature = measure.temperature_kelvin()
    measure.progress(f"phase_noise: {len(POINTS)} points at {temperature:.2f} K in {folder}")

    # estimate every code at both tuning ends
    points = []
    for code, millivolts in POINTS:
        point = measure_point(folder, code, millivolts, temperature)
        measure.progress(
            f"phase_noise: code {code} vtune {millivolts} mV: {point['pn']:.2f} dBc/Hz at {point['f_ghz']:.4f} GHz "
            f"(Leeson {point['leeson']:.2f}, bias line {point['bias']:.2f}), F {point['noise_factor']:.3f}, "
            f"QL {point['ql']:.2f}, Rp {point['rp_ohm']:.1f} ohm, Ps {point['ps_mw']:.4f} mW, "
            f"K_I {point['ki_mhz_per_ma']:+.4f} MHz/mA, gm {point['gm_ms']:.2f} mS, v_n {point['vn_nv']:.3f} nV/rtHz")
        points.append(point)

    # report the worst point with its terms, then every estimate
    worst = max(points, key=lambda point: point["pn"])
    figures = [("pn_1mhz_dbc", worst["pn"])]
    measure.progress(f"phase_noise: worst point code {worst['code']} vtune {worst['mv']} mV: Leeson {worst['leeson']:.2f}, "
                     f"bias line {worst['bias']:.2f}, sum {worst['pn']:.2f} dBc/Hz")
    names = ("code", "mv", "leeson", "bias", "f_ghz", "noise_factor", "ql", "rp_ohm", "ps_mw", "ki_mhz_per_ma", "gm_ms",
             "vn_nv", "itail_ma")
    figures += [(f"worst_{name}", worst[name]) for name in names]
    figures += [("bias_max_dbc", max(point["bias"] for point in points))]
    figures += [(f"pn_{point['code']}_{point['mv']}", point["pn"]) for point in points]
    figures += [(f"bias_{point['code']}_{point['mv']}", point["bias"]) for point in points]
    return figures


if __name__ == "__main__":
    measure.main(run)
