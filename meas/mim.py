import argparse
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas import wave
from meas.netlist import Netlist, number
from meas.wave import MeasureError

MIM = re.compile(r"^cap_cmim$")


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="mim.py",
        description="MIM area of a whole design from its netlists, against a limit.")
    parser.add_argument("--netlist", action="append", required=True,
                        help="deck or included netlist; give every file that holds a subcircuit")
    parser.add_argument("--max", type=float, required=True, help="largest total area (um2)")
    return parser.parse_args(argv)


def areas(netlist):
    """MIM area in um2 of each top-level block, from w, l and m of every cap_cmim."""
    result = {}
    for device in netlist.devices(MIM):
        size = device.parameters
        for name in ("w", "l"):
            if name not in size:
                raise MeasureError(f"{device.path}: cap_cmim without {name}")
        area = number(size["w"], device.path) * number(size["l"], device.path) * 1e12
        area *= number(size.get("m", "1"), device.path)
        if area <= 0:
            raise MeasureError(f"{device.path}: cap_cmim area {area:g} um2")
        block = device.path.rsplit(".", 1)[0] if "." in device.path else device.path
        result[block] = result.get(block, 0.0) + area
    if not result:
        raise MeasureError("no cap_cmim in the netlists given")
    return result


def main(argv=None):
    args = parse(argv)
    netlist = Netlist()
    for name in args.netlist:
        netlist.read(name)
    found = areas(netlist)
    for block in sorted(found):
        wave.note(f"{block}: {found[block]:.0f} um2")
    total = sum(found.values())
    wave.emit("mim_um2", total)
    if total > args.max:
        wave.note(f"{total:.0f} um2 of MIM is over the limit of {args.max:.0f} um2")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(wave.run(main))
