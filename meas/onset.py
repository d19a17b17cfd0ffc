import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas import wave
from meas.wave import MeasureError

SHUNT_MIN_A = 100e-9
RAIL_LOW_V = 0.90
RAIL_HIGH_V = 1.10
START_RAIL_V = 0.50      # the dead rail counts as started once it passes this
WINDOW_CYCLES = 10
SETTLE_WINDOW = 5e-6
DRIFT_WINDOW = 10e-6
DRIFT_LIMIT = 1e-3
HOLD_TOLERANCE = 2e-3    # held amplitude against the onset
NEVER_MV = 999.0
PHASES = ("start_end", "start_stop", "ramp_start", "hold_start", "hold_stop")


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="onset.py",
        description="Onset amplitude on the slow upward ramp, the dead-rail start amplitude, and "
                    "the efficiency with the amplitude held at the onset. A column name with a "
                    "leading '-' is negated (give it as --iin=-i(vsense)).")
    parser.add_argument("file", help="wrdata or binary raw file of the search run")
    parser.add_argument("--phases", default="phases.txt",
                        help="phase times written by the bench, one 'name seconds' a line")
    parser.add_argument("--time", default="time")
    parser.add_argument("--vin", help="differential input column; default v(rfp) minus v(rfn)")
    parser.add_argument("--rfp", default="v(rfp)")
    parser.add_argument("--rfn", default="v(rfn)")
    parser.add_argument("--vout", default="v(vout)")
    parser.add_argument("--ishunt", required=True, help="shunt current, positive when sinking from the rail")
    parser.add_argument("--iin", required=True, help="input current into rfp")
    parser.add_argument("--emf", help="emf envelope of the coil, to print the emf at the onset")
    parser.add_argument("--carrier-hz", type=float)
    parser.add_argument("--iload", type=float)
    return parser.parse_args(argv)


def read_phases(name):
    path = wave.resolve(name)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    phases = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PHASES:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a time")
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a time")
        phases[fields[0]] = value
    if "start_end" not in phases:
        raise MeasureError(f"{path}: no start_end line")
    if "start_stop" in phases:
        missing = [name for name in PHASES if name not in phases]
        if missing:
            raise MeasureError(f"{path}: the rail started but {', '.join(missing)} is missing")
        order = [phases[name] for name in PHASES[1:]]
        if any(later < earlier for earlier, later in zip(order, order[1:])):
            raise MeasureError(f"{path}: phase times are out of order")
    return phases


class Cycles:
    """Cycle statistics over one stretch of the run."""

    def __init__(self, time, vin, vout, ishunt, iin, period, start, stop, emf=None):
        if stop > time[-1] + 0.5 * period:
            raise MeasureError(f"run ends at {time[-1]:.5g} s, before {stop:.5g} s")
        edges = wave.cycle_edges(time[time <= stop + 1e-12], period, start=start)
        if len(edges) - 1 < 2 * WINDOW_CYCLES:
            raise MeasureError(f"only {len(edges) - 1} carrier cycles from {start:.5g} to "
                               f"{stop:.5g} s, at least {2 * WINDOW_CYCLES} needed")
        self.edges = edges
        self.amplitude = wave.trailing_mean(wave.cycle_peak(time, vin, edges), WINDOW_CYCLES)
        self.rail = wave.cycle_mean(time, vout, edges)
        self.shunt = wave.cycle_mean(time, ishunt, edges)
        self.power = wave.cycle_mean(time, vin * iin, edges)
        self.emf = None
        if emf is not None:
            self.emf = wave.trailing_mean(wave.cycle_mean(time, emf, edges), WINDOW_CYCLES)

    def regulating(self):
        return (self.shunt > SHUNT_MIN_A) & (self.rail >= RAIL_LOW_V) & (self.rail <= RAIL_HIGH_V)


# DEAD-RAIL START

def start_amplitude(time, vout, cycles, stop):
    """Amplitude at the rail's first rise through START_RAIL_V, where the bench paused at stop."""
    rises = wave.crossings(time, vout, START_RAIL_V)
    rises = rises[rises <= stop + 1e-12]
    if len(rises) == 0:
        raise MeasureError(f"the bench marked a start, but the rail never reached "
                           f"{START_RAIL_V} V before it")
    index = int(np.searchsorted(cycles.edges, rises[0], side="right")) - 1
    index = min(max(index, WINDOW_CYCLES - 1), len(cycles.amplitude) - 1)
    return 1e3 * cycles.amplitude[index]


# ONSET ON THE SLOW RAMP

def onset(cycles):
    """Index of the cycle from which the rail regulates to the end, or None."""
    regulating = cycles.regulating()
    outside = np.nonzero(~regulating)[0]
    if len(outside) == 0:
        raise MeasureError("the rail regulates from the start of the slow ramp; "
                           "the ramp must start below the onset")
    if outside[-1] == len(regulating) - 1:
        return None
    index = outside[-1] + 1
    if index < WINDOW_CYCLES - 1:
        raise MeasureError(f"onset in cycle {index} of the slow ramp, "
                           f"fewer than {WINDOW_CYCLES} cycles after its start")
    return index


# EFFICIENCY AT THE HELD ONSET

def efficiency(cycles, iload, onset_mv):
    end = cycles.edges[-1]
    if end - cycles.edges[0] < DRIFT_WINDOW:
        raise MeasureError("the hold is shorter than the 10 us settling window")
    centers = 0.5 * (cycles.edges[1:] + cycles.edges[:-1])
    drift_cycles = centers >= end - DRIFT_WINDOW
    drift = np.ptp(cycles.rail[drift_cycles])
    if drift >= DRIFT_LIMIT:
        raise MeasureError(f"the rail moves {1e3 * drift:.2f} mV in the last 10 us of the hold; "
                           "the efficiency needs a settled rail")
    window = centers >= end - SETTLE_WINDOW
    held_mv = 1e3 * cycles.amplitude[window].mean()
    if abs(held_mv - onset_mv) > 1e3 * HOLD_TOLERANCE:
        raise MeasureError(f"amplitude held at {held_mv:.2f} mV, {held_mv - onset_mv:+.2f} mV "
                           f"from the onset; the efficiency must be taken at the onset")
    input_power = cycles.power[window].mean()
    if input_power <= 0:
        raise MeasureError(f"input power in the hold is {input_power:.3g} W; "
                           "check the sign of the input current")
    rail = cycles.rail[window].mean()
    return rail, 100.0 * iload * rail / input_power


def measure(time, vin, vout, ishunt, iin, phases, carrier_hz, iload, emf=None):
    """Figures of one search run; amp_mv is None when the rail never regulates. With the emf
    envelope, emf_mv is its mean over the same cycles as amp_mv."""
    period = 1.0 / carrier_hz
    if "start_stop" not in phases:
        return {"start_mv": None, "amp_mv": None}
    signals = (time, vin, vout, ishunt, iin, period)

    start = Cycles(*signals, 0.0, phases["start_stop"])
    result = {"start_mv": start_amplitude(time, vout, start, phases["start_stop"])}

    ramp = Cycles(*signals, phases["ramp_start"], phases["hold_stop"], emf=emf)
    index = onset(ramp)
    if index is None:
        result.update(amp_mv=None, rail_end=ramp.rail[-1], shunt_end=ramp.shunt[-1])
        return result
    result.update(amp_mv=1e3 * ramp.amplitude[index], onset_time=ramp.edges[index])
    if emf is not None:
        result["emf_mv"] = 1e3 * ramp.emf[index]

    hold = Cycles(*signals, phases["hold_start"], phases["hold_stop"])
    result["vout_onset_v"], result["pce_pct"] = efficiency(hold, iload, result["amp_mv"])
    return result


def main(argv=None):
    args = parse(argv)
    carrier_hz = wave.corner_value(args.carrier_hz, "SIGNOFF_CARRIER_HZ", 10e6)
    iload = wave.corner_value(args.iload, "SIGNOFF_ILOAD", 5e-6)
    if carrier_hz <= 0 or iload <= 0:
        raise MeasureError("carrier frequency and load current must be positive")

    phases = read_phases(args.phases)
    data = wave.load(args.file)
    time = data.time(args.time)
    if args.vin:
        vin = data.column(args.vin)
    else:
        vin = data.column(args.rfp) - data.column(args.rfn)
    vout = data.column(args.vout)
    ishunt = data.column(args.ishunt)
    iin = data.column(args.iin)
    emf = data.column(args.emf) if args.emf else None

    result = measure(time, vin, vout, ishunt, iin, phases, carrier_hz, iload, emf)
    if result["start_mv"] is None:
        wave.note("onset.py: the rail never started from 0 V on the start ramp")
        wave.emit("start_mv", NEVER_MV)
    else:
        wave.emit("start_mv", result["start_mv"])
    if result["amp_mv"] is None:
        if "rail_end" in result:
            wave.note(f"onset.py: the rail does not regulate at the end of the slow ramp "
                      f"(rail {result['rail_end']:.4f} V, shunt {1e9 * result['shunt_end']:.1f} nA)")
        wave.emit("amp_mv", NEVER_MV)
        wave.emit("pce_pct", 0.0)
        if emf is not None:
            wave.emit("emf_mv", NEVER_MV)
        return 0

    wave.emit("amp_mv", result["amp_mv"])
    if emf is not None:
        wave.emit("emf_mv", result["emf_mv"])
    wave.emit("vout_onset_v", result["vout_onset_v"])
    wave.emit("pce_pct", result["pce_pct"])
    print(f"onset at {1e6 * result['onset_time']:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(wave.run(main))
