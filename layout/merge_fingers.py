"""Merges parallel fingers and MIM units of a netlist into one device each.

Magic writes every finger and every MIM unit of the drawn core as its own
instance, and the schematics draw matched units side by side. Fingers in one
subcircuit that share model, length and all four nets become one instance with
widths and junction areas summed and ng counting them. MIM units with the same
plates and size become one instance with m counting them. A MOS device that
already has m other than 1 stays as it is, and every other line is kept.
"""
import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SUFFIX[suffix] if suffix else number


def parameters(words, where):
    result = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"{where}: {word!r} is not a parameter")
        name, text = word.split("=", 1)
        result[name.lower()] = text
    return result


def merge(lines, source="netlist"):
    output = []
    groups = {}
    subcircuit = ""

    def slot(key, line_text):
        if key not in groups:
            groups[key] = []
            output.append(key)
        groups[key].append(line_text)

    for number, line in enumerate(lines, 1):
        where = f"{source}:{number}"
        words = line.split()
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not handled")
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            subcircuit = words[1]
        if not words or not words[0].upper().startswith("X"):
            output.append(line)
            continue
        model_index = next((i for i, word in enumerate(words) if "=" in word), len(words)) - 1
        model = words[model_index].lower()
        nets = words[1:model_index]
        values = parameters(words[model_index + 1:], where)
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise NetlistError(f"{where}: {model} needs four nets, has {len(nets)}")
            drain, gate, source_net, body = nets
            fixed = tuple(sorted((name, text) for name, text in values.items()
                                 if name not in SUMMED + ("ng", "m")))
            if value(values.get("m", "1"), where) != 1:
                output.append(line)
                continue
            key = ("mos", subcircuit, model, tuple(sorted((drain, source_net))), gate, body, fixed)
            slot(key, (words[0], nets, values, where))
        elif model == "cap_cmim":
            if len(nets) != 2:
                raise NetlistError(f"{where}: cap_cmim needs two nets, has {len(nets)}")
            fixed = tuple(sorted((name, text) for name, text in values.items() if name != "m"))
            key = ("cap", subcircuit, model, tuple(nets), fixed)
            slot(key, (words[0], nets, values, where))
        else:
            output.append(line)

    result = []
    for entry in output:
        if isinstance(entry, str):
            result.append(entry)
            continue
        members = groups[entry]
        name, nets, values, where = members[0]
        if entry[0] == "mos":
            total = {field: 0.0 for field in SUMMED}
            fingers = 0
            for _, _, member, member_where in members:
                for field in SUMMED:
                    if field in member:
                        total[field] += value(member[field], member_where)
                fingers += int(value(member.get("ng", "1"), member_where))
            extra = " ".join(f"{field}={text}" for field, text in entry[6])
            sums = " ".join(f"{field}={total[field]:.6g}" for field in SUMMED if field in values)
            result.append(f"{name} {' '.join(nets)} {entry[2]} {sums} ng={fingers} {extra}".rstrip())
        else:
            count = sum(int(value(member.get("m", "1"), member_where)) for _, _, member, member_where in members)
            extra = " ".join(f"{field}={text}" for field, text in entry[4])
            result.append(f"{name} {' '.join(nets)} {entry[2]} {extra} m={count}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge_fingers.py", description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist written by signoff extract or xschem")
    parser.add_argument("target", help="merged netlist")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
    except OSError as error:
        print(f"merge_fingers.py: error: {args.source}: {error.strerror}", file=sys.stderr)
        return 2
    try:
        if ".subckt" not in text.lower():
            raise NetlistError(f"{args.source}: no .subckt")
        merged = merge(text.splitlines(), args.source)
    except NetlistError as error:
        print(f"merge_fingers.py: error: {error}", file=sys.stderr)
        return 2
    Path(args.target).write_text("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
