import argparse
import sys
from itertools import combinations
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas import wave
from meas.netlist import Netlist
from meas.wave import MeasureError


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="stress.py",
        description="Largest voltage across any terminal pair of every sg13_lv MOS over a run.")
    parser.add_argument("file", help="wrdata or binary raw file holding the node voltages")
    parser.add_argument("--netlist", action="append", required=True,
                        help="deck or included netlist; give every file that holds a subcircuit")
    parser.add_argument("--time", default="time")
    parser.add_argument("--peak", metavar="NET",
                        help="also print the largest voltage of this net over the run as vpeak_v")
    return parser.parse_args(argv)


def node_vector(data, net):
    for name in (f"v({net})", net):
        if data.has(name):
            return data.column(name)
    return None


def scan(devices, data, time):
    if not devices:
        raise MeasureError("no sg13_lv device in the netlists")

    # NODE VOLTAGES
    voltages = {}
    for device in devices:
        for terminal, net in device.nets.items():
            if net in voltages:
                continue
            if net in ("0", "gnd"):
                voltages[net] = np.zeros(len(time))
                continue
            vector = node_vector(data, net)
            if vector is None:
                raise MeasureError(f"{device.path} ({device.model}) terminal {terminal}: "
                                   f"no vector v({net}) in {data.source}")
            voltages[net] = vector

    # WORST PAIR
    worst = None
    for device in devices:
        for first, second in combinations("dgsb", 2):
            difference = np.abs(voltages[device.nets[first]] - voltages[device.nets[second]])
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst[0]:
                worst = (difference[index], device, first + second, time[index])
    return worst


def main(argv=None):
    args = parse(argv)
    netlist = Netlist()
    for name in args.netlist:
        netlist.read(name)
    devices = netlist.devices()

    data = wave.load(args.file)
    time = data.time(args.time)
    value, device, pair, when = scan(devices, data, time)

    wave.emit("vmax_lv_v", value)
    if args.peak:
        peak = node_vector(data, args.peak)
        if peak is None:
            raise MeasureError(f"--peak: no vector v({args.peak}) in {data.source}")
        wave.emit("vpeak_v", float(np.max(peak)))
    terminals = f"{pair[0]}-{pair[1]}"
    print(f"worst: {device.path} ({device.model}) {terminals} "
          f"{device.nets[pair[0]]}-{device.nets[pair[1]]} at {1e6 * when:.4f} us, "
          f"{len(devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(wave.run(main))
