import math

import numpy as np

BOLTZMANN = 1.380649e-23
POLE_ZERO = ("a0", "p1", "w0", "zeta", "z1", "z2")


class FitError(Exception):
    pass


def _checked(name, *arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise FitError(f"{name}: empty or not finite")


# OPEN LOOP

def internal_response(freq, params):
    """Open loop from the input to the model's internal source y, ahead of its output resistance."""
    s = 2j * math.pi * np.asarray(freq)
    a0, p1, w0, zeta, z1, z2 = (params[key] for key in POLE_ZERO)
    return (a0 * (1 + s / z1) * (1 + s / z2)
            / ((1 + s / p1) * (1 + 2 * zeta * s / w0 + (s / w0) ** 2)))


def output_network(freq, resistance, cload):
    """From y to the sensed load: the model's ro and the wire in series, then the load."""
    s = 2j * math.pi * np.asarray(freq)
    return 1 / (1 + s * resistance * cload)


def open_loop(freq, params, ro, rwire, cload):
    return internal_response(freq, params) * output_network(freq, ro + rwire, cload)


def unity_gain_frequency(freq, response):
    freq = np.asarray(freq)
    gain = np.abs(response)
    _checked("open loop", freq, gain)
    below = np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]
    if len(below) == 0:
        raise FitError("open loop: no unity-gain crossing")
    k = below[0]
    x0, x1 = math.log(freq[k]), math.log(freq[k + 1])
    y0, y1 = math.log(gain[k]), math.log(gain[k + 1])
    return math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))


def output_resistance(freq, zclosed, loop, rwire, cload, band):
    """Model ro that matches the closed-loop impedance at the load over band (lo, hi), in Ohm.

    With y = H vd behind ro + rwire, the open-loop impedance at the load is R || 1/(s cload) with
    R = ro + rwire, so R follows from the closed-loop impedance and the measured loop gain.
    """
    freq = np.asarray(freq)
    _checked("output impedance", freq, np.abs(zclosed), np.abs(loop))
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 5:
        raise FitError("output impedance: too few points in the band")
    s = 2j * math.pi * freq[inside]
    zopen = zclosed[inside] * (1 + loop[inside])
    resistance = np.real(1 / (1 / zopen - s * cload))
    total = float(np.median(resistance))
    if not total > rwire:
        raise FitError(f"output impedance: {total:.4g} Ohm is not above the {rwire:g} Ohm wire")
    return total - rwire


def _start(freq, response):
    gain = np.abs(response)
    a0 = gain[0]
    corner = np.nonzero(gain < a0 / math.sqrt(2))[0]
    if len(corner) == 0:
        raise FitError("open loop: no dominant pole in the data")
    p1 = 2 * math.pi * freq[corner[0]]
    return a0, p1


def _residual(theta, freq, data, weight, bounds):
    params = dict(zip(POLE_ZERO, np.exp(np.clip(theta, *bounds))))
    ratio = internal_response(freq, params) / data
    error = np.log(ratio)
    return np.concatenate([weight * error.real, weight * error.imag])


def _levenberg_marquardt(theta, freq, data, weight, bounds, iterations=200):
    residual = _residual(theta, freq, data, weight, bounds)
    cost = residual @ residual
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(residual), len(theta)))
        for k in range(len(theta)):
            step = np.zeros_like(theta)
            step[k] = 1e-6
            jacobian[:, k] = (_residual(theta + step, freq, data, weight, bounds) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                delta = np.zeros_like(theta)
            trial = np.clip(theta + np.clip(delta, -2, 2), *bounds)
            trial_residual = _residual(trial, freq, data, weight, bounds)
            trial_cost = trial_residual @ trial_residual
            if np.isfinite(trial_cost) and trial_cost < cost:
                improvement = cost - trial_cost
                theta, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e8:
                return theta, cost
        if improvement < 1e-12 * max(cost, 1e-30):
            break
    return theta, cost


def fit_pole_zero(freq, response, fmax):
    """a0, p1, w0, zeta, z1 and z2 (rad/s) of internal_response fitted to response below fmax.

    z1 is the lower of the two zeros. The fit works on the complex logarithm, so gain and phase
    weigh alike; points near and above the unity-gain frequency weigh more because the loop's
    margins are decided there.
    """
    freq = np.asarray(freq)
    response = np.asarray(response)
    _checked("open loop", freq, np.abs(response))
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("open loop: frequencies must rise from above zero")
    inside = freq <= fmax
    if inside.sum() < 20:
        raise FitError("open loop: too few points below the fit limit")
    freq, data = freq[inside], response[inside]
    a0, p1 = _start(freq, data)
    gbw = a0 * p1
    weight = 1 + 3 * np.clip(np.log10(2 * math.pi * freq / gbw) + 1, 0, 2)

    # Poles and zeros stay within a decade below and three above the gain-bandwidth, and the
    # damping between 0.05 and 20, so a zero that the data does not need parks far out.
    bounds = (np.log([a0 / 10, p1 / 10, gbw / 10, 0.05, gbw / 10, gbw / 10]),
              np.log([a0 * 10, p1 * 10, gbw * 1e3, 20, gbw * 1e3, gbw * 1e3]))

    best = None
    for w0_factor in (2, 5, 15):
        for zeta in (0.4, 1.0, 3.0):
            for z1_factor in (1, 4):
                for z2_factor in (10, 100):
                    start = np.log([a0, p1, w0_factor * gbw, zeta, z1_factor * gbw, z2_factor * gbw])
                    theta, cost = _levenberg_marquardt(start, freq, data, weight, bounds)
                    if best is None or cost < best[1]:
                        best = (theta, cost)
    params = dict(zip(POLE_ZERO, np.exp(np.clip(best[0], *bounds))))
    if params["z1"] > params["z2"]:
        params["z1"], params["z2"] = params["z2"], params["z1"]
    rms = math.sqrt(best[1] / (2 * len(freq)))
    if not math.isfinite(rms):
        raise FitError("open loop: the fit did not converge")
    params["rms_log_error"] = rms
    return params


# NOISE

def resistor_density(resistance, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def fit_noise(freq, density, band, resistor_psd=0.0):
    """White level (V^2/Hz) and flicker level at 1 Hz (V^2/Hz) of an input-referred spectrum.

    density is in V/rtHz and holds the source resistor, whose resistor_psd is taken off first.
    The two levels are a linear least-squares fit of the power spectrum, each point weighed by
    its own size so that the flicker corner is not lost under the white floor.
    """
    freq = np.asarray(freq)
    density = np.asarray(density)
    _checked("noise", freq, density)
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 5:
        raise FitError("noise: too few points in the band")
    power = density[inside] ** 2 - resistor_psd
    if np.any(power <= 0):
        raise FitError("noise: the spectrum is below the source resistor's own noise")
    basis = np.column_stack([np.ones(inside.sum()), 1 / freq[inside]]) / power[:, None]
    levels, *_ = np.linalg.lstsq(basis, np.ones(inside.sum()), rcond=None)
    white, flicker = (float(level) for level in levels)
    if white <= 0:
        raise FitError("noise: no white floor in the band")
    return white, max(flicker, 0.0)


# TRANSIENT

def slew_rates(time, value, rise_window, fall_window):
    """Steepest rising and falling slope (V/s) of value, each inside its own window."""
    time = np.asarray(time)
    value = np.asarray(value)
    _checked("step", time, value)
    slope = np.diff(value) / np.diff(time)
    middle = (time[1:] + time[:-1]) / 2
    rates = []
    for (start, stop), sign in ((rise_window, 1), (fall_window, -1)):
        inside = (middle >= start) & (middle <= stop)
        if inside.sum() < 10:
            raise FitError("step: too few points on an edge")
        rate = sign * slope[inside].max() if sign > 0 else -slope[inside].min()
        if not rate > 0:
            raise FitError("step: an edge does not move the output")
        rates.append(float(rate))
    return tuple(rates)


# WAKE

def wake_delay(trial_delay, trial_wake, target_wake):
    """Wake delay (s) that moves the model's wake from trial_wake, seen with trial_delay, to target_wake.

    The timer only shifts when the loop takes the net, so the wake moves one for one with the delay.
    """
    values = np.array([trial_delay, trial_wake, target_wake])
    _checked("wake", values)
    if not np.all(values > 0):
        raise FitError("wake: delays and wakes must be above zero")
    delay = float(trial_delay + target_wake - trial_wake)
    if not delay > 0:
        raise FitError(f"wake: the model settles {trial_wake - trial_delay:.3g} s after its release, "
                       f"longer than the whole wake of {target_wake:.3g} s")
    return delay
