import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas import wave
from meas.wave import MeasureError

SAMPLES_PER_PERIOD = 20
CLEARANCE = 5.0             # response peak over residual RMS
FIT_LIMIT = 0.05            # fit RMS over response peak
PRE_PERIODS = 5
POST_PERIODS = 20
GRID_POINTS = 1500
ZETA_RANGE = (-0.3, 5.0)


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="loopfit.py",
        description="Phase margin of the shunt loop from a load-step response, fitted as a "
                    "second-order step response.")
    parser.add_argument("--step", required=True, help="run with the load step")
    parser.add_argument("--base", required=True, help="identical run without the step")
    parser.add_argument("--t0", type=float, required=True, help="time of the load step (s)")
    parser.add_argument("--direction", choices=("up", "down"), required=True,
                        help="up: the load increases and the rail must dip")
    parser.add_argument("--column", default="v(vout)")
    parser.add_argument("--time", default="time")
    parser.add_argument("--t1", type=float, help="end of the fit window (s); default the end of the runs")
    parser.add_argument("--carrier-hz", type=float)
    return parser.parse_args(argv)


# SECOND-ORDER RESPONSE

def basis(tau, zeta, omega):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2) and its derivative over wn."""
    decay = zeta * omega
    if abs(1.0 - zeta * zeta) < 1e-9:
        envelope = np.exp(-decay * tau)
        slope = omega * tau * envelope
        return 1.0 - envelope - slope, slope
    if zeta < 1.0:
        damped = omega * math.sqrt(1.0 - zeta * zeta)
        envelope = np.exp(-decay * tau)
        sine = envelope * np.sin(damped * tau) * (omega / damped)
        step = 1.0 - envelope * np.cos(damped * tau) - zeta * sine
        return step, sine
    spread = omega * math.sqrt(zeta * zeta - 1.0)
    fast = np.exp((-decay - spread) * tau)
    slow = np.exp((-decay + spread) * tau)
    hyper_sine = 0.5 * (slow - fast) * (omega / spread)
    step = 1.0 - 0.5 * (slow + fast) - zeta * hyper_sine
    return step, hyper_sine


def linear_fit(tau, response, zeta, omega):
    """Gain and zero term by least squares, for one zeta and a vector of natural frequencies."""
    step, slope = basis(tau[None, :], zeta, np.atleast_1d(omega)[:, None])
    a = np.einsum("ij,ij->i", step, step)
    b = np.einsum("ij,ij->i", step, slope)
    c = np.einsum("ij,ij->i", slope, slope)
    p = step @ response
    q = slope @ response
    determinant = a * c - b * b
    singular = determinant <= 1e-12 * a * c
    safe = np.where(singular, 1.0, determinant)
    gain = np.where(singular, p / a, (c * p - b * q) / safe)
    zero_term = np.where(singular, 0.0, (a * q - b * p) / safe)
    error = response @ response - 2 * (gain * p + zero_term * q) \
        + gain * gain * a + 2 * gain * zero_term * b + zero_term * zero_term * c
    return gain, zero_term, error


# The zero term follows the rail's dip and recovery, because the OTA pole puts a zero in the
# output impedance. The phase margin is taken from the poles alone.
def model(tau, params):
    gain, zero_term, zeta, log_omega = params
    step, slope = basis(tau, zeta, math.exp(log_omega))
    return gain * step + zero_term * slope


def fit(tau, response, omega_low, omega_high):
    # Coarse grid on decimated samples, with gain and zero term solved linearly
    stride = max(1, len(tau) // GRID_POINTS)
    coarse_tau, coarse = tau[::stride], response[::stride]
    omegas = np.geomspace(omega_low, omega_high, 90)
    best = None
    for zeta in np.linspace(0.02, 2.0, 45):
        gain, zero_term, error = linear_fit(coarse_tau, coarse, zeta, omegas)
        k = int(np.argmin(error))
        if best is None or error[k] < best[0]:
            best = (error[k], gain[k], zero_term[k], zeta, omegas[k])
    _, gain, zero_term, zeta, omega = best
    params = np.array([gain, zero_term, zeta, math.log(omega)])

    # Levenberg-Marquardt on all four parameters
    damping = 1e-3
    error = response - model(tau, params)
    cost = float(error @ error)
    for _ in range(100):
        current = response - error
        jacobian = np.empty((len(tau), 4))
        for k in range(4):
            delta = 1e-6 * max(abs(params[k]), 1e-3)
            shifted = params.copy()
            shifted[k] += delta
            jacobian[:, k] = (model(tau, shifted) - current) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            trial = params + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            trial[2] = min(max(trial[2], ZETA_RANGE[0]), ZETA_RANGE[1])
            trial_error = response - model(tau, trial)
            trial_cost = float(trial_error @ trial_error)
            if trial_cost < cost or damping > 1e8:
                break
            damping *= 10
        if trial_cost >= cost:
            break
        improvement = (cost - trial_cost) / max(cost, 1e-300)
        params, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 10, 1e-9)
        if improvement < 1e-10:
            break
    return params, math.sqrt(cost / len(tau))


def phase_margin(zeta):
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan2(2 * zeta, root))


def overshoot(zeta):
    if zeta >= 1:
        return 0.0
    if zeta <= 0:
        return 100.0
    return 100.0 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


# MEASUREMENT

def measure(step_time, step_rail, base_time, base_rail, t0, carrier_hz, direction, t1=None):
    period = 1.0 / carrier_hz
    start = max(step_time[0], base_time[0])
    stop = min(step_time[-1], base_time[-1])
    if t1 is not None:
        stop = min(stop, t1)
    if t0 - start < (PRE_PERIODS + 2) * period:
        raise MeasureError(f"fewer than {PRE_PERIODS} carrier periods before t0")
    if stop - t0 < (POST_PERIODS + 2) * period:
        raise MeasureError(f"runs end {1e6 * (stop - t0):.3f} us after t0, "
                           f"at least {POST_PERIODS + 2} carrier periods needed")

    # DIFFERENCE ON A COMMON GRID
    spacing = period / SAMPLES_PER_PERIOD
    grid, stepped = wave.uniform(step_time, step_rail, start, stop, spacing)
    _, base = wave.uniform(base_time, base_rail, start, stop, spacing)
    smooth = wave.centered_mean(stepped - base, SAMPLES_PER_PERIOD)

    # RESIDUAL BEFORE THE STEP
    before = (grid >= start + period) & (grid <= t0 - period) & np.isfinite(smooth)
    offset = smooth[before].mean()
    residual = math.sqrt(np.mean((smooth[before] - offset) ** 2))

    # RESPONSE AFTER THE STEP
    after = (grid >= t0 + period) & np.isfinite(smooth)
    tau = grid[after] - t0
    response = smooth[after] - offset
    extreme = int(np.argmax(np.abs(response)))
    peak = response[extreme]
    result = {"response": abs(peak), "residual": residual}
    if abs(peak) < CLEARANCE * residual:
        raise MeasureError(f"response {1e3 * abs(peak):.4g} mV does not stand clear of the residual "
                           f"{1e3 * residual:.4g} mV RMS (needs {CLEARANCE:g} times)")
    expected = -1.0 if direction == "up" else 1.0
    if peak * expected < 0:
        raise MeasureError(f"response peaks at {1e3 * peak:+.4g} mV, wrong sign for a load step "
                           f"{direction}")

    # FIT
    window = tau[-1]
    omega_low = 2 * math.pi * 0.5 / window
    omega_high = 2 * math.pi * carrier_hz / 5
    params, fit_rms = fit(tau, response, omega_low, omega_high)
    gain, zero_term, zeta, log_omega = params
    natural_hz = math.exp(log_omega) / (2 * math.pi)
    if fit_rms > FIT_LIMIT * abs(peak):
        raise MeasureError(f"poor fit: {1e3 * fit_rms:.4g} mV RMS against a "
                           f"{1e3 * abs(peak):.4g} mV response")
    if natural_hz * window < 1.0:
        raise MeasureError(f"fitted natural frequency {natural_hz:.4g} Hz is too slow for a "
                           f"{1e6 * window:.4g} us window")
    if natural_hz > carrier_hz / 5:
        raise MeasureError(f"fitted natural frequency {natural_hz:.4g} Hz is too close to the carrier")

    result.update(zeta=zeta, natural_hz=natural_hz, gain=gain, zero_term=zero_term,
                  fit_rms=fit_rms, pm_deg=phase_margin(zeta), overshoot_pct=overshoot(zeta))
    return result


def main(argv=None):
    args = parse(argv)
    carrier_hz = wave.corner_value(args.carrier_hz, "SIGNOFF_CARRIER_HZ", 10e6)
    if carrier_hz <= 0:
        raise MeasureError("carrier frequency must be positive")

    stepped = wave.load(args.step)
    base = wave.load(args.base)
    result = measure(stepped.time(args.time), stepped.column(args.column),
                     base.time(args.time), base.column(args.column),
                     args.t0, carrier_hz, args.direction, args.t1)

    wave.emit("pm_deg", result["pm_deg"])
    wave.emit("zeta", result["zeta"])
    wave.emit("overshoot_pct", result["overshoot_pct"])
    wave.emit("response_mv", 1e3 * result["response"])
    wave.emit("residual_mv", 1e3 * result["residual"])
    print(f"fit: natural frequency {1e-3 * result['natural_hz']:.4g} kHz, "
          f"final {1e3 * result['gain']:+.4g} mV, zero term {1e3 * result['zero_term']:+.4g} mV, "
          f"fit error {1e3 * result['fit_rms']:.3g} mV RMS")
    return 0


if __name__ == "__main__":
    sys.exit(wave.run(main))
