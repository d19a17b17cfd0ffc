import argparse
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas import wave
from meas.netlist import Netlist
from meas.wave import MeasureError

SUPPLIED = re.compile(r"^(sg13_(lv|hv)_(rf_?)?[np]mos|rhigh)$")


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="iq.py",
        description="Supply current of chosen blocks from their device currents.")
    parser.add_argument("file", nargs="?", help="wrdata or raw file of a run (not with --emit)")
    parser.add_argument("--netlist", action="append", required=True,
                        help="deck or included netlist; give every file that holds a subcircuit")
    parser.add_argument("--block", action="append", required=True,
                        help="flattened instance path of a block, such as xdut.xref")
    parser.add_argument("--supply", default="vout", help="flattened supply net")
    parser.add_argument("--window", type=float, default=5e-6, help="averaging time at the end")
    parser.add_argument("--emit", action="store_true",
                        help="print the .save lines of the device currents instead")
    parser.add_argument("--time", default="time")
    return parser.parse_args(argv)


def supplied_devices(netlist, blocks, supply):
    """(vector, sign) of each device in the blocks with a current terminal on the supply."""
    prefixes = [block.lower() + "." for block in blocks]
    found = []
    for device in netlist.devices(SUPPLIED):
        if not any(device.path.startswith(prefix) for prefix in prefixes):
            continue
        if device.model == "rhigh":
            vector = f"@n.{device.path}.nr1[ibody]"
            plus, minus = device.nets["p"], device.nets["m"]
            # ibody flows from minus to plus inside the resistor
            sign = (-1 if plus == supply else 0) + (1 if minus == supply else 0)
        else:
            vector = f"@n.{device.path}.n{device.model}[ids]"
            drain, source = device.nets["d"], device.nets["s"]
            # PSP gives ids from drain to source in an NMOS, from source to drain in a PMOS
            into_drain = -1 if device.model.endswith("pmos") else 1
            sign = into_drain * ((1 if drain == supply else 0) - (1 if source == supply else 0))
        if sign:
            found.append((vector, sign))
    for block in blocks:
        if not any(vector.startswith(f"@n.{block.lower()}.") for vector, _ in found):
            raise MeasureError(f"block {block}: no device with a current terminal on {supply}")
    return found


def main(argv=None):
    args = parse(argv)
    netlist = Netlist()
    for name in args.netlist:
        netlist.read(name)
    probes = supplied_devices(netlist, args.block, args.supply.lower())

    if args.emit:
        for vector, _ in probes:
            print(f".save {vector}")
        return 0

    if args.file is None:
        raise MeasureError("no run file given")
    data = wave.load(args.file)
    time = data.time(args.time)
    if time[-1] - time[0] < args.window:
        raise MeasureError(f"{data.source}: run shorter than the {args.window * 1e6:g} us window")
    total = np.zeros(len(time))
    for vector, sign in probes:
        # a raw file names a saved device parameter i(@...)
        name = next((name for name in (vector, f"i({vector})") if data.has(name)), None)
        if name is None:
            raise MeasureError(f"{data.source}: no vector {vector}")
        total += sign * data.column(name)
    current = wave.window_mean(time, total, time[-1] - args.window, time[-1])
    wave.emit("iq_na", current * 1e9)
    wave.note(f"iq over {len(probes)} devices in {', '.join(args.block)}")
    return 0


if __name__ == "__main__":
    sys.exit(wave.run(main))
