"""Well junctions of the drawn core, from the table that layout/rectifier_core.tcl writes.

'mark' checks the table against the wells in the GDS and adds what the kit's LVS deck needs to
recognise each isolbox: a diode recognition box (99/31) on its nBuLay and an 'isolbox' text (63/0).
'junctions' adds the wells to an extracted netlist, as the kit's devices or as capacitors.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import NetlistError, parameters, value  # noqa: E402

NWELL = (31, 0)
NBULAY = (32, 0)
RECOGNITION = (99, 31)
TEXT = (63, 0)
GRID = 0.005

# Zero-bias junction capacitance of the kit's models at xd = 0 (diodes.lib, sg13g2_hbt_mod.lib)
DNW_AREA = 70.13e-18        # ddnwpsub, F/um2
DNW_EDGE = 471.3008e-18     # ddnwpsub, F/um
DNW_CORNER = 389.8354e-18 * 14.4    # ddnwpsub, F a well
PWELL_AREA = 967.2e-18      # dpwdnw, F/um2
PWELL_EDGE = 436e-18        # dpwdnw, F/um
PNP_COLLECTOR = 970e-18     # pnpMPA, F/um2 of collector


class Well:
    def __init__(self, words, where):
        self.kind = words[0]
        try:
            if self.kind == "nwell" and len(words) == 9:
                self.name, self.net, self.drain, self.source = words[1:5]
            elif self.kind == "isolbox" and len(words) == 8:
                self.name, self.net, self.tie = words[1:4]
            else:
                raise ValueError
            self.box = [float(word) for word in words[-4:]]
        except ValueError:
            raise NetlistError(f"{where}: not a well: {' '.join(words)!r}") from None
        x1, y1, x2, y2 = self.box
        if x2 <= x1 or y2 <= y1:
            raise NetlistError(f"{where}: {self.name} has an empty box")

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]

    @property
    def area(self):
        return self.width * self.height

    @property
    def perimeter(self):
        return 2 * (self.width + self.height)

    @property
    def forward(self):
        """An n-well on neither source nor drain is forward-biased by them while its gate is low."""
        return self.kind == "nwell" and self.net not in (self.drain, self.source)


def read_table(path):
    wells = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.strip():
            wells.append(Well(line.split(), f"{path}:{number}"))
    if not wells:
        raise NetlistError(f"{path}: no wells")
    return wells


def dnw_capacitance(area, perimeter):
    return area * DNW_AREA + perimeter * DNW_EDGE + DNW_CORNER


def isolbox_capacitances(well):
    """(p-well to deep n-well, deep n-well to substrate), with the kit's 1.05 um ring inside the box."""
    inner = (well.width - 2.1) * (well.height - 2.1)
    edge = well.perimeter - 8 * 1.05
    return inner * PWELL_AREA + (edge - 3) * PWELL_EDGE, dnw_capacitance(well.area, well.perimeter)


# MARKING THE GDS
def mark(gds, wells):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    unit = layout.dbu

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    def drawn(box):
        return db.Box(*(round(coordinate / unit) for coordinate in box))

    plain = {polygon.bbox(): polygon for polygon in region(NWELL).each() if polygon.holes() == 0}
    for well in (well for well in wells if well.kind == "nwell"):
        polygon = plain.pop(drawn(well.box), None)
        if polygon is None or polygon.area() != drawn(well.box).area():
            raise NetlistError(f"{gds}: no n-well drawn as the box of {well.name} ({' '.join(map(str, well.box))})")
    if plain:
        box = next(iter(plain))
        raise NetlistError(f"{gds}: the n-well at {box.to_dtype(unit)} is not in the well table")

    buried = {polygon.bbox() for polygon in region(NBULAY).each()}
    recognition, text = layout.layer(*RECOGNITION), layout.layer(*TEXT)
    top.shapes(recognition).clear()
    top.shapes(text).clear()
    for well in (well for well in wells if well.kind == "isolbox"):
        if drawn(well.box) not in buried:
            raise NetlistError(f"{gds}: no nBuLay drawn as the box of {well.name}")
        # The box sits in the gap between the ring and the cells, clear of every diffusion, so Magic
        # finds no diode under it. The deck takes the whole nBuLay that it touches as the isolbox.
        x1, y1, _, y2 = well.box
        marker = drawn((x1 + 0.95, y1 + 0.95, x1 + 1.35, y2 - 0.95))
        top.shapes(recognition).insert(marker)
        top.shapes(text).insert(db.Text("isolbox", db.Trans(marker.center())))
    layout.write(str(gds))


# JUNCTIONS IN A NETLIST
def number(value, suffix):
    return f"{value:.6g}{suffix}"


def junctions(lines, wells, form, source="netlist"):
    end = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"{source}: no .ends")
    pmos = {}
    for index, line in enumerate(lines[:end]):
        words = line.split()
        if words and words[0].upper().startswith("X") and "sg13_lv_pmos" in (word.lower() for word in words):
            drain, _, source_net, body = words[1:5]
            key = (body, frozenset((drain, source_net)))
            pmos.setdefault(key, []).append(index)

    result = list(lines[:end])
    added = []
    plain, forward = {}, {}
    for well in wells:
        if well.forward:
            entry = forward.setdefault((well.net, frozenset((well.drain, well.source))), [0.0, 0.0])
            entry[0] += well.area
            entry[1] += well.perimeter
        elif well.kind == "nwell":
            key = (well.net, round(well.area, 4), round(well.perimeter, 4))
            plain[key] = plain.get(key, 0) + 1

    count = 0
    for (net, area, perimeter), copies in plain.items():
        count += 1
        if form == "devices":
            added.append(f"Xwell{count} {net} vss ddnwpsub ab={number(area, 'p')} pb={number(perimeter, 'u')} mf={copies}")
        else:
            added.append(f"Cjunction{count} {net} vss {copies * dnw_capacitance(area, perimeter):.6g}")

    transistors = 0
    for (body, ends), (area, perimeter) in forward.items():
        found = pmos.get((body, ends), [])
        if len(found) != 1:
            raise NetlistError(f"{source}: {len(found)} PMOS with body {body} between {' and '.join(sorted(ends))}, "
                               "where the well table has one")
        index = found[0]
        words = result[index].split()
        drain, _, source_net, _ = words[1:5]
        model = [word.lower() for word in words].index("sg13_lv_pmos")
        values = parameters(words[model + 1:], f"{source}:{index + 1}")
        if form != "devices":
            count += 1
            added.append(f"Cjunction{count} {body} vss {area * PNP_COLLECTOR:.6g}")
            continue
        emitters = [(drain, value(values.get("ad", "0"), source), value(values.get("pd", "0"), source)),
                    (source_net, value(values.get("as", "0"), source), value(values.get("ps", "0"), source))]
        total = sum(emitter_area for _, emitter_area, _ in emitters)
        if total <= 0:
            raise NetlistError(f"{source}:{index + 1}: {words[0]} has no source or drain area")
        # The PNP's emitter junction is the PSP's bottom junction of the same diffusion, so it leaves the PSP.
        words = [f"{word.split('=')[0]}=1e-24" if word.lower().startswith(("ad=", "as=")) else word for word in words]
        result[index] = " ".join(words)
        for emitter, emitter_area, emitter_perimeter in emitters:
            share = emitter_area / total
            transistors += 1
            added.append(f"Xpnp{transistors} vss {body} {emitter} pnpMPA a={emitter_area:.6g} p={emitter_perimeter:.6g} "
                         f"ac={number(area * share, 'p')} pc={number(perimeter * share, 'u')}")

    for well in (well for well in wells if well.kind == "isolbox"):
        count += 1
        if form == "devices":
            added.append(f"Xisolbox_{well.name} {well.net} {well.tie} vss isolbox l={number(well.height, 'u')} w={number(well.width, 'u')}")
        else:
            inner, outer = isolbox_capacitances(well)
            added.append(f"Cjunction{count} {well.net} {well.tie} {inner:.6g}")
            count += 1
            added.append(f"Cjunction{count} {well.tie} vss {outer:.6g}")
    return result + added + lines[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wells.py", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    marking = commands.add_parser("mark", help="check the table against the GDS and mark its isolboxes")
    marking.add_argument("gds")
    marking.add_argument("table")
    adding = commands.add_parser("junctions", help="add the well junctions to an extracted netlist")
    adding.add_argument("--form", choices=("devices", "capacitors"), required=True,
                        help="the kit's diodes, isolboxes and PNPs, or zero-bias capacitors")
    adding.add_argument("table")
    adding.add_argument("source")
    adding.add_argument("target")
    args = parser.parse_args(argv)
    try:
        wells = read_table(args.table)
        if args.command == "mark":
            mark(args.gds, wells)
        else:
            lines = Path(args.source).read_text().splitlines()
            Path(args.target).write_text("\n".join(junctions(lines, wells, args.form, args.source)) + "\n")
    except OSError as error:
        print(f"wells.py: error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    except NetlistError as error:
        print(f"wells.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
