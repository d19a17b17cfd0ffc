import argparse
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
WINDOW_CYCLES = 10
NO_ONSET_MV = 999.0


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="onset.py",
        description="Lowest carrier amplitude from which the shunt regulator holds the rail, "
                    "and the efficiency there. A column name with a leading '-' is negated "
                    "(give it as --iin=-i(vsense)).")
    parser.add_argument("file", help="wrdata or binary raw file of the onset ramp")
    parser.add_argument("--time", default="time")
    parser.add_argument("--vin", help="differential input column; default v(rfp) minus v(rfn)")
    parser.add_argument("--rfp", default="v(rfp)")
    parser.add_argument("--rfn", default="v(rfn)")
    parser.add_argument("--vout", default="v(vout)")
    parser.add_argument("--ishunt", required=True, help="shunt current, positive when sinking from the rail")
    parser.add_argument("--iin", required=True, help="input current into rfp")
    parser.add_argument("--carrier-hz", type=float)
    parser.add_argument("--iload", type=float)
    parser.add_argument("--after", type=float, default=0.0, help="ignore the run before this time (s)")
    return parser.parse_args(argv)


def measure(time, vin, vout, ishunt, iin, carrier_hz, iload, after=0.0):
    """Return a dict of figures. An empty 'onset' key means the rail never regulated."""
    period = 1.0 / carrier_hz
    if after >= time[-1]:
        raise MeasureError(f"run ends at {time[-1]:.4g} s, before --after {after:.4g} s")
    edges = wave.cycle_edges(time, period, start=after)
    cycles = len(edges) - 1
    if cycles < 2 * WINDOW_CYCLES:
        raise MeasureError(f"only {cycles} carrier cycles after {after:.4g} s, "
                           f"at least {2 * WINDOW_CYCLES} needed")

    # CYCLE STATISTICS
    peak = wave.cycle_peak(time, vin, edges)
    amplitude = wave.trailing_mean(peak, WINDOW_CYCLES)
    shunt = wave.cycle_mean(time, ishunt, edges)
    rail = wave.cycle_mean(time, vout, edges)
    power_in = wave.cycle_mean(time, vin * iin, edges)

    # LAST ENTRY INTO REGULATION
    regulating = (shunt > SHUNT_MIN_A) & (rail >= RAIL_LOW_V) & (rail <= RAIL_HIGH_V)
    outside = np.nonzero(~regulating)[0]
    result = {"cycles": cycles, "rail_end": rail[-1], "shunt_end": shunt[-1],
              "amp_end": amplitude[-1]}
    if len(outside) == 0:
        raise MeasureError("the rail regulates from the first cycle after --after; "
                           "the ramp must start below the onset")
    if outside[-1] == cycles - 1:
        result["onset"] = None
        return result
    onset = outside[-1] + 1
    if onset < WINDOW_CYCLES - 1:
        raise MeasureError(f"onset in cycle {onset}, fewer than {WINDOW_CYCLES} cycles after --after")
    if cycles - onset < WINDOW_CYCLES:
        raise MeasureError(f"run ends {cycles - onset} cycles after the rail entered regulation, "
                           f"at least {WINDOW_CYCLES} needed")

    # FIGURES AT THE ONSET
    window = slice(onset - WINDOW_CYCLES + 1, onset + 1)
    input_power = power_in[window].mean()
    if input_power <= 0:
        raise MeasureError(f"input power at the onset is {input_power:.3g} W; "
                           "check the sign of the input current")
    result.update(
        onset=onset,
        time=edges[onset],
        amp_mv=1e3 * amplitude[onset],
        vout_onset_v=rail[onset],
        pce_pct=100.0 * iload * rail[window].mean() / input_power,
        shunt=shunt[onset],
    )
    return result


def main(argv=None):
    args = parse(argv)
    carrier_hz = wave.corner_value(args.carrier_hz, "SIGNOFF_CARRIER_HZ", 10e6)
    iload = wave.corner_value(args.iload, "SIGNOFF_ILOAD", 5e-6)
    if carrier_hz <= 0 or iload <= 0:
        raise MeasureError("carrier frequency and load current must be positive")

    data = wave.load(args.file)
    time = data.time(args.time)
    if args.vin:
        vin = data.column(args.vin)
    else:
        vin = data.column(args.rfp) - data.column(args.rfn)
    vout = data.column(args.vout)
    ishunt = data.column(args.ishunt)
    iin = data.column(args.iin)

    result = measure(time, vin, vout, ishunt, iin, carrier_hz, iload, args.after)
    if result["onset"] is None:
        wave.note(f"onset.py: the rail never regulates to the end of the run "
                  f"(last cycle: rail {result['rail_end']:.4f} V, "
                  f"shunt {1e9 * result['shunt_end']:.1f} nA, "
                  f"amplitude {1e3 * result['amp_end']:.1f} mV)")
        wave.emit("amp_mv", NO_ONSET_MV)
        wave.emit("pce_pct", 0.0)
        return 0

    wave.emit("amp_mv", result["amp_mv"])
    wave.emit("vout_onset_v", result["vout_onset_v"])
    wave.emit("pce_pct", result["pce_pct"])
    print(f"onset at {1e6 * result['time']:.3f} us, shunt {1e9 * result['shunt']:.1f} nA")
    return 0


if __name__ == "__main__":
    sys.exit(wave.run(main))
