import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas import wave
from meas.wave import MeasureError

SETTLE_WINDOW = 5e-6
DRIFT_WINDOW = 10e-6
DRIFT_LIMIT = 1e-3
START_FRACTION = 0.95
AMPLITUDE_DELAY = 2e-6
AMPLITUDE_CYCLES = 10
RECOVER_BAND = 0.01
RAIL_BAND = (0.90, 1.10)  # a rail that never enters this band never started
DEAD_VREF = 0.25        # a vref settled below this never started
NEVER = 999.0           # rise time printed for a signal that never started
LOGIC_FLOOR = 0.3       # until the rail first reaches this, pgood and ready_b carry no logic level


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="startup.py",
        description="Start-up figures of the rail and reference, or with --fade the rail's "
                    "recovery from a carrier fade.")
    parser.add_argument("file", help="wrdata or binary raw file of the run")
    parser.add_argument("--time", default="time")
    parser.add_argument("--vout", default="v(vout)")
    parser.add_argument("--vref", default="v(vref)")
    parser.add_argument("--pgood", default="v(pgood)")
    parser.add_argument("--ready-b", default="v(ready_b)")
    parser.add_argument("--vin", help="differential input column; default v(rfp) minus v(rfn)")
    parser.add_argument("--rfp", default="v(rfp)")
    parser.add_argument("--rfn", default="v(rfn)")
    parser.add_argument("--carrier-hz", type=float)
    parser.add_argument("--fade", type=float, nargs=2, metavar=("T0", "T1"),
                        help="start and end of the carrier fade (s)")
    parser.add_argument("--only", choices=("pgood", "recovery"),
                        help="with --fade, print only the pgood edges or only the peak and recovery")
    return parser.parse_args(argv)


# SETTLED VALUES

class NotSettled(MeasureError):
    pass


def settled(time, values, label, period=None):
    """Mean over the last 5 us. With a period, the cycle-averaged value must hold within 1 mV
    over the last 10 us."""
    end = time[-1]
    if end - time[0] < DRIFT_WINDOW:
        raise MeasureError(f"run is {1e6 * (end - time[0]):.3g} us long, "
                           f"at least {1e6 * DRIFT_WINDOW:g} us needed to judge settling")
    if period is not None:
        edges = wave.cycle_edges(time, period, start=end - DRIFT_WINDOW)
        if len(edges) < 3:
            raise MeasureError("fewer than two carrier cycles in the settling window")
        means = wave.cycle_mean(time, values, edges)
        drift = means.max() - means.min()
        if drift >= DRIFT_LIMIT:
            raise NotSettled(f"{label} not settled: it moves {1e3 * drift:.3g} mV over the last "
                               f"{1e6 * DRIFT_WINDOW:g} us")
    return wave.window_mean(time, values, end - SETTLE_WINDOW, end)


def rise_time(time, values, target, label):
    """Time after which values stays above target."""
    below = np.nonzero(values <= target)[0]
    if len(below) == 0:
        raise MeasureError(f"{label} starts above {target:.4g} V; not a start-up from 0 V")
    last = below[-1]
    if last == len(values) - 1:
        raise MeasureError(f"{label} ends below {target:.4g} V")
    fraction = (target - values[last]) / (values[last + 1] - values[last])
    return time[last] + fraction * (time[last + 1] - time[last])


def amplitude_minimum(time, vin, period, start):
    edges = wave.cycle_edges(time, period, start=start)
    if len(edges) - 1 < AMPLITUDE_CYCLES:
        raise MeasureError(f"fewer than {AMPLITUDE_CYCLES} carrier cycles after "
                           f"{1e6 * start:g} us")
    amplitude = wave.trailing_mean(wave.cycle_peak(time, vin, edges), AMPLITUDE_CYCLES)
    return np.nanmin(amplitude)


# START-UP

def logic(signal, vout):
    """Signal above half the rail is positive; reads low until the rail first reaches LOGIC_FLOOR."""
    return np.where(np.maximum.accumulate(vout) >= LOGIC_FLOOR, signal - 0.5 * vout, -1.0)


def rise_or_never(time, values, final, started, label):
    """Rise time to 95 % in us; a signal that never started rises to 95 % of almost
    nothing at once, so it gets the fixed failing time instead."""
    if not started:
        wave.note(f"startup.py: {label} settles at {final:.3g} V and never started")
        return NEVER
    return 1e6 * (rise_time(time, values, START_FRACTION * final, label) - time[0])


def entered_band(values, band=RAIL_BAND):
    return bool(np.any((values >= band[0]) & (values <= band[1])))


def measure_startup(time, vout, vref, pgood, ready_b, vin, carrier_hz):
    period = 1.0 / carrier_hz
    result = {}
    # A rail that still moves has no settled value, so its rows get the failing
    # value. The other figures are still printed, because a planted fault must
    # show up as a failing row, not as a missing one.
    try:
        result["vout_v"] = settled(time, vout, "rail", period)
        rail_settled = True
    except NotSettled as error:
        wave.note(f"startup.py: {error}")
        result["vout_v"] = NEVER
        rail_settled = False
    result["vref_v"] = settled(time, vref, "vref")
    result["vpeak_v"] = float(vout.max())
    result["vref_peak_v"] = float(vref.max())
    # A rail hung at 0.51 V still reaches 95 % of its own settled value at once,
    # so a rail counts as started only once it has been inside the band.
    if rail_settled:
        result["t95_us"] = rise_or_never(time, vout, result["vout_v"], entered_band(vout), "rail")
    else:
        result["t95_us"] = NEVER
    result["ref_t95_us"] = rise_or_never(time, vref, result["vref_v"], result["vref_v"] >= DEAD_VREF,
                                         "vref")

    # POWER-GOOD AND HOLD
    flag = logic(pgood, vout)
    rises = wave.crossings(time, flag, 0.0, rising=True)
    result["pgood_rail_v"] = float(np.interp(rises[0], time, vout)) if len(rises) else None

    hold = logic(ready_b, vout)
    high = np.nonzero(hold > 0)[0]
    falls = wave.crossings(time[high[0]:], hold[high[0]:], 0.0, rising=False) if len(high) else []
    if len(falls):
        after = time >= falls[0]
        result["rail_min_after_ready_v"] = float(min(vout[after].min(), np.interp(falls[0], time, vout)))
        result["ready_us"] = 1e6 * (falls[0] - time[0])
    else:
        result["rail_min_after_ready_v"] = None

    result["amp_min_mv"] = 1e3 * amplitude_minimum(time, vin, period, time[0] + AMPLITUDE_DELAY)
    return result


# FADE

def measure_fade(time, vout, pgood, carrier_hz, fade_start, fade_end):
    period = 1.0 / carrier_hz
    if not time[0] <= fade_start < fade_end:
        raise MeasureError("--fade needs T0 < T1 inside the run")
    if time[-1] - fade_end < DRIFT_WINDOW:
        raise MeasureError(f"run ends {1e6 * (time[-1] - fade_end):.3g} us after the fade, "
                           f"at least {1e6 * DRIFT_WINDOW:g} us needed")
    # A rail that has not settled again by the end has not recovered: the
    # recovery time is then the fixed failing value and the flags still count.
    try:
        final = settled(time, vout, "rail", period)
    except MeasureError as error:
        wave.note(f"startup.py: {error}, so the rail has not recovered from the fade")
        final = None
    result = {"vout_v": final, "vpeak_v": float(vout.max())}

    # POWER-GOOD THROUGH THE FADE
    flag = logic(pgood, vout)
    falls = wave.crossings(time, flag, 0.0, rising=False)
    falls = falls[falls >= fade_start]
    result["pgood_fall_v"] = result["pgood_rise_v"] = None
    if len(falls):
        result["pgood_fall_v"] = float(np.interp(falls[0], time, vout))
        rises = wave.crossings(time, flag, 0.0, rising=True)
        rises = rises[rises > falls[0]]
        result["pgood_rise_v"] = float(np.interp(rises[0], time, vout)) if len(rises) else 0.0

    # RECOVERY
    if final is None:
        result["recover_us"] = NEVER
        return result
    edges = wave.cycle_edges(time, period, start=fade_start)
    rail = wave.cycle_mean(time, vout, edges)
    outside = np.nonzero(np.abs(rail - final) > RECOVER_BAND * final)[0]
    back = edges[outside[-1] + 1] if len(outside) else fade_start
    result["recover_us"] = 1e6 * max(0.0, back - fade_end)
    return result


def main(argv=None):
    args = parse(argv)
    carrier_hz = wave.corner_value(args.carrier_hz, "SIGNOFF_CARRIER_HZ", 10e6)
    if carrier_hz <= 0:
        raise MeasureError("carrier frequency must be positive")
    data = wave.load(args.file)
    time = data.time(args.time)
    vout = data.column(args.vout)
    pgood = data.column(args.pgood)

    if args.only and not args.fade:
        raise MeasureError("--only needs --fade")
    if args.fade:
        result = measure_fade(time, vout, pgood, carrier_hz, *args.fade)
        if args.only != "recovery":
            if result["pgood_fall_v"] is None:
                wave.note("startup.py: pgood did not fall during or after the fade")
            else:
                wave.emit("pgood_fall_v", result["pgood_fall_v"])
                if result["pgood_rise_v"] == 0.0:
                    wave.note("startup.py: pgood did not rise again after the fade")
                wave.emit("pgood_rise_v", result["pgood_rise_v"])
        if args.only != "pgood":
            wave.emit("vpeak_v", result["vpeak_v"])
            wave.emit("recover_us", result["recover_us"])
        return 0

    vref = data.column(args.vref)
    ready_b = data.column(args.ready_b)
    vin = data.column(args.vin) if args.vin else data.column(args.rfp) - data.column(args.rfn)
    result = measure_startup(time, vout, vref, pgood, ready_b, vin, carrier_hz)

    for name in ("t95_us", "ref_t95_us", "vout_v", "vref_v", "vpeak_v", "vref_peak_v"):
        wave.emit(name, result[name])
    if result["pgood_rail_v"] is None:
        wave.note("startup.py: pgood never rises")
        wave.emit("pgood_rail_v", 0.0)
    else:
        wave.emit("pgood_rail_v", result["pgood_rail_v"])
    if result["rail_min_after_ready_v"] is None:
        wave.note("startup.py: ready_b never falls, so the rail minimum after it is not measured")
    else:
        wave.emit("rail_min_after_ready_v", result["rail_min_after_ready_v"])
    wave.emit("amp_min_mv", result["amp_min_mv"])
    return 0


if __name__ == "__main__":
    sys.exit(wave.run(main))
