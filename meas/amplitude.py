import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas import wave
from meas.wave import MeasureError

CYCLES = 10
TOLERANCE = 0.01        # the amplitude a bench controls must hold within 1 % of its target


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="amplitude.py",
        description="Amplitude of the carrier at the rectifier input against the target that the "
                    "bench's amplitude control was given. A run that misses its target by more "
                    "than the tolerance fails.")
    parser.add_argument("file", help="wrdata or binary raw file of the run")
    parser.add_argument("--name", required=True, help="figure to print, the error in percent")
    parser.add_argument("--time", default="time")
    parser.add_argument("--rfp", default="v(rfp)")
    parser.add_argument("--rfn", default="v(rfn)")
    parser.add_argument("--target", default="v(ampset)", help="column that holds the target")
    parser.add_argument("--end", type=float, help="end of the window (s); default the run's end")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    parser.add_argument("--carrier-hz", type=float)
    return parser.parse_args(argv)


def measure(time, vin, target, period, end, cycles):
    """Mean of the per-cycle peaks of vin over the cycles before end, and the target's mean there."""
    start = end - cycles * period
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise MeasureError(f"window {1e6 * start:.4g} to {1e6 * end:.4g} us lies outside the run "
                           f"({1e6 * time[0]:.4g} to {1e6 * time[-1]:.4g} us)")
    edges = start + period * np.arange(cycles + 1)
    amplitude = float(np.mean(wave.cycle_peak(time, vin, edges)))
    wanted = wave.window_mean(time, target, max(start, time[0]), min(end, time[-1]))
    if not wanted > 0:
        raise MeasureError(f"target amplitude {wanted:.4g} V is not positive")
    return amplitude, wanted


def main(argv=None):
    args = parse(argv)
    carrier_hz = wave.corner_value(args.carrier_hz, "SIGNOFF_CARRIER_HZ", 10e6)
    if carrier_hz <= 0:
        raise MeasureError("carrier frequency must be positive")
    if args.cycles < 1:
        raise MeasureError("--cycles must be at least 1")
    if not 0 < args.tolerance < 1:
        raise MeasureError("--tolerance is a fraction between 0 and 1")

    data = wave.load(args.file)
    time = data.time(args.time)
    vin = data.column(args.rfp) - data.column(args.rfn)
    target = data.column(args.target)
    end = time[-1] if args.end is None else args.end
    amplitude, wanted = measure(time, vin, target, 1 / carrier_hz, end, args.cycles)

    error = amplitude / wanted - 1
    wave.note(f"amplitude.py: {1e3 * amplitude:.2f} mV against {1e3 * wanted:.2f} mV "
              f"over {args.cycles} cycles to {1e6 * end:.4g} us")
    if abs(error) > args.tolerance:
        raise MeasureError(f"amplitude {1e3 * amplitude:.2f} mV misses its target "
                           f"{1e3 * wanted:.2f} mV by {100 * error:+.2f} %, more than "
                           f"{100 * args.tolerance:g} %: the run is not at its condition")
    wave.emit(args.name, 100 * error)
    return 0


if __name__ == "__main__":
    sys.exit(wave.run(main))
