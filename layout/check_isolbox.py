"""Checks the isolboxes of the drawn core against its schematic.

The kit's LVS deck extracts each isolbox, but never joins nBuLay to the n-well ring that ties it, so
its isolbox nets float and its comparison can't match a tied one. This check takes the deck's isolboxes
and their areas, and traces each deep n-well through its ring, taps and metal to the port labels itself.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import NetlistError, value  # noqa: E402
from wells import read_table  # noqa: E402

# GDS layers of SG13G2
NBULAY, NWELL, ACTIVE, PPLUS, CONTACT = (32, 0), (31, 0), (1, 0), (14, 0), (6, 0)
METALS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
LABELS = {(50, 25): (50, 0), (67, 25): (67, 0)}


def deck_isolboxes(text, source):
    """[(p-well net, deep n-well net, substrate net, area um2, perimeter um)] from the deck's netlist."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) >= 5 and words[4].lower() == "isolbox":
            values = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
            if "a" not in values or "p" not in values:
                raise NetlistError(f"{source}: {words[0]} has no a or p")
            found.append((*words[1:4], value(values["a"], source) * 1e12, value(values["p"], source) * 1e6))
    return found


def schematic_isolboxes(text):
    """{p-well net: deep n-well net} of the isolboxes in the schematic."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0][0] in "XxDdQq" and words[4].lower() == "isolbox":
            found[words[1].lower()] = words[2].lower()
    return found


def traced_labels(gds, points):
    """For each point on nBuLay, the port labels on its net, through the ring, its taps and every metal."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(number, name):
        return netlist.make_layer(layout.layer(*number), name)

    buried, well = layer(NBULAY, "nbulay"), layer(NWELL, "nwell")
    taps = (layer(ACTIVE, "active") & well) - layer(PPLUS, "pplus")
    netlist.register(taps, "ntap")
    stack = [taps, layer(CONTACT, "contact")] + [layer(number, f"metal{index}") for index, number in enumerate(METALS)]
    for shapes in [buried, well] + stack:
        netlist.connect(shapes)
    netlist.connect(buried, well)
    netlist.connect(well, taps)
    for lower, upper in zip(stack, stack[1:]):
        netlist.connect(lower, upper)
    for text, metal in LABELS.items():
        labels = netlist.make_text_layer(layout.layer(*text), f"labels{text[0]}")
        netlist.connect(stack[2 + METALS.index(metal)], labels)
    netlist.extract_netlist()

    result = []
    for point in points:
        net = netlist.probe_net(buried, db.DPoint(*point))
        if net is None:
            result.append(None)
            continue
        names = set(re.split(r"[,\s]+", net.name.lower())) if net.name else set()
        result.append(names - {""})
    return result


def check(deck_text, gds, wells, schematic_text, source="deck netlist"):
    lines, failed = [], False
    boxes = [well for well in wells if well.kind == "isolbox"]
    extracted = deck_isolboxes(deck_text, source)
    wanted = schematic_isolboxes(schematic_text)
    if len(extracted) != len(boxes) or len(wanted) != len(boxes):
        lines.append(f"FAIL isolboxes: {len(boxes)} drawn, {len(extracted)} extracted by the deck, {len(wanted)} in the schematic")
        return lines, True
    sizes = sorted((round(area, 2), round(perimeter, 2)) for *_, area, perimeter in extracted)
    drawn = sorted((round(well.area, 2), round(well.perimeter, 2)) for well in boxes)
    if sizes != drawn:
        lines.append(f"FAIL isolbox sizes: the deck finds {sizes}, the nBuLay boxes are {drawn}")
        failed = True
    centres = [((well.box[0] + well.box[2]) / 2, well.box[1] + 0.3) for well in boxes]
    for well, labels in zip(boxes, traced_labels(gds, centres)):
        tie = wanted.get(well.net.lower())
        if tie is None:
            lines.append(f"FAIL {well.name}: the schematic has no isolbox on {well.net}")
            failed = True
        elif labels != {tie}:
            shown = " and ".join(sorted(labels)) if labels else "no port"
            lines.append(f"FAIL {well.name}: its deep n-well reaches {shown}, the schematic ties it to {tie}")
            failed = True
        else:
            lines.append(f"deep n-well of {well.name} on {tie}, {well.area:.2f} um2, {well.perimeter:.2f} um")
    lines.append("FAIL" if failed else "PASS")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="check_isolbox.py", description=__doc__.splitlines()[0])
    parser.add_argument("deck_netlist", help="netlist written by the kit's LVS deck")
    parser.add_argument("gds")
    parser.add_argument("table", help="well table of the layout script")
    parser.add_argument("schematic", help="schematic netlist that holds the isolboxes")
    args = parser.parse_args(argv)
    try:
        texts = [Path(path).read_text() for path in (args.deck_netlist, args.schematic)]
        lines, failed = check(texts[0], args.gds, read_table(args.table), texts[1], args.deck_netlist)
    except OSError as error:
        print(f"check_isolbox.py: error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    except NetlistError as error:
        print(f"check_isolbox.py: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
