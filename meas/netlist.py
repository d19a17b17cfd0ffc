import re
from dataclasses import dataclass, field

from layout import merge_fingers
from meas.wave import MeasureError, resolve

LV_MODEL = re.compile(r"^sg13_lv_(rf_?)?[np]mos$")
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(rf_?)?[np]mos$")
TERMINALS = {"rhigh": "pmb", "rppd": "pmb", "rsil": "pmb",     # resistors: plus, minus, body
             "cap_cmim": "pm"}
GROUND = {"0", "gnd"}

# Kit subcircuits that are taken as leaves. The sg13_lv MOS are leaves too, and every other
# undefined subcircuit is an error, so that a netlist left off the command line can't hide devices.
KIT_LEAVES = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2_5t", "npn13g2l",
    "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos",
    "sg13_hv_svaricap",
}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    origin: str
    parameters: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    origin: str = ""


@dataclass
class Device:
    path: str
    model: str
    nets: dict          # terminal letter to flattened net name
    parameters: dict = field(default_factory=dict)


class Netlist:
    def __init__(self):
        self.top = Subcircuit("", [])
        self.subcircuits = {}
        self.globals = set(GROUND)

    # READING

    def read(self, name):
        path = resolve(name)
        try:
            text = path.read_text(errors="replace")
        except FileNotFoundError:
            raise MeasureError(f"{path}: no such netlist")
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}")
        if not text.strip():
            raise MeasureError(f"{path}: empty netlist")
        self.parse(text, str(path))

    def parse(self, text, source="netlist"):
        lines = logical_lines(text, source)
        stack = []
        in_control = False
        for origin, line in lines:
            words = tokenize(line)
            if not words:
                continue
            head = words[0]
            if in_control:
                in_control = head != ".endc"
                continue
            if head == ".control":
                in_control = True
            elif head == ".subckt":
                if len(words) < 2:
                    raise MeasureError(f"{origin}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                stack.append(Subcircuit(words[1], ports, origin=origin))
            elif head == ".ends":
                if not stack:
                    raise MeasureError(f"{origin}: .ends without .subckt")
                done = stack.pop()
                if done.name in self.subcircuits:
                    raise MeasureError(f"{origin}: subcircuit '{done.name}' defined twice")
                self.subcircuits[done.name] = done
            elif head == ".global":
                self.globals.update(words[1:])
            elif head[0] in "xm":
                owner = stack[-1] if stack else self.top
                owner.instances.append(instance(words, origin))
        if stack:
            raise MeasureError(f"{stack[-1].origin}: .subckt '{stack[-1].name}' has no .ends")

    # FLATTENING

    def devices(self, pattern=LV_MODEL):
        """Flattened devices whose model matches pattern (default: the sg13_lv MOS)."""
        found = []
        self._expand(self.top, "", {}, found, [], pattern)
        return found

    def _net(self, node, prefix, ports):
        if node in self.globals:
            return node
        if node in ports:
            return ports[node]
        return prefix + node

    def _expand(self, circuit, prefix, ports, found, chain, pattern):
        for item in circuit.instances:
            nets = [self._net(node, prefix, ports) for node in item.nodes]
            path = prefix + item.name
            if pattern.match(item.model):
                terminals = TERMINALS.get(item.model, "dgsb")
                if len(nets) != len(terminals):
                    raise MeasureError(f"{item.origin}: {item.name} has {len(nets)} nodes, "
                                       f"a {item.model} needs {' '.join(terminals)}")
                found.append(Device(path, item.model, dict(zip(terminals, nets)), item.parameters))
                continue
            if item.name[0] == "m" or MOS_MODEL.match(item.model):
                continue
            child = self.subcircuits.get(item.model)
            if child is None:
                if item.model in KIT_LEAVES:
                    continue
                raise MeasureError(f"{item.origin}: subcircuit '{item.model}' of {path} "
                                   "is in none of the netlists given")
            if item.model in chain:
                raise MeasureError(f"{item.origin}: subcircuit '{item.model}' instantiates itself")
            if len(nets) != len(child.ports):
                raise MeasureError(f"{item.origin}: {item.name} has {len(nets)} nodes, "
                                   f"'{child.name}' has {len(child.ports)} ports")
            self._expand(child, path + ".", dict(zip(child.ports, nets)), found,
                         chain + [item.model], pattern)


# LINES AND TOKENS

def logical_lines(text, source):
    raw = text.splitlines()
    start = 0
    if any(re.match(r"\s*\.end\s*$", line, re.IGNORECASE) for line in raw):
        start = 1       # a deck's first line is its title
    lines = []
    for number, line in enumerate(raw[start:], start=start + 1):
        line = strip_comment(line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([f"{source}:{number}", line])
    return [(origin, line.lower()) for origin, line in lines]


def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    for marker in (";", " $", "\t$", "//"):
        position = line.find(marker)
        if position >= 0:
            line = line[:position]
    return line


def tokenize(line):
    line = re.sub(r"\s*=\s*", "=", line)
    words = []
    current = ""
    depth = 0
    quoted = False
    for char in line:
        if char == "'" :
            quoted = not quoted
        elif not quoted and char == "{":
            depth += 1
        elif not quoted and char == "}":
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return words


def instance(words, origin):
    body = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        body.append(word)
    if len(body) < 2:
        raise MeasureError(f"{origin}: instance '{words[0]}' lacks nodes or a model")
    parameters = {}
    for word in words[len(body) + 1:]:
        name, _, text = word.partition("=")
        if name != "params:":
            parameters[name] = text
    return Instance(words[0], body[:-1], body[-1], origin, parameters)


def number(text, origin):
    """A SPICE number with its scale suffix, such as 29.2u, read by the parser of
    layout/merge_fingers.py."""
    try:
        return merge_fingers.value(text.strip(), origin)
    except merge_fingers.NetlistError as error:
        raise MeasureError(str(error)) from None
