import hashlib
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import sets


class KitError(Exception):
    pass


KITS = ("asap7",)
RAILS = ("VDD", "VSS")


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


@dataclass
class OutputDevice:
    name: str
    polarity: str        # n or p
    output_terminal: str  # drain or source, the node on the output pin's PM_ instance
    source_terminal: str  # the other channel terminal, which reaches a rail
    source_net: str
    rail: str


@dataclass
class Netlist:
    cell: str
    flavour: str
    ports: list
    text: str
    devices: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)   # (name, nodes, subckt)
    subckts: dict = field(default_factory=dict)     # PM_ name -> (ports, resistor edges)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit="asap7"):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': only {', '.join(KITS)} is on this machine")
    root = pdk_root()
    path = root / kit
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {kit} kit: {path} is not a folder")
    return path


def netlist_file(flavour, kit="asap7"):
    if flavour not in sets.FLAVOURS:
        raise KitError(f"unknown flavour '{flavour}'")
    path = kit_dir(kit) / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"
    if not path.is_file():
        raise KitError(f"kit netlist missing: {path}")
    return path


def model_file(corner, kit="asap7"):
    if corner not in sets.MODEL_FILE:
        raise KitError(f"unknown corner '{corner}'")
    path = kit_dir(kit) / "models" / "ngspice" / sets.MODEL_FILE[corner]
    if not path.is_file():
        raise KitError(f"model card missing: {path}")
    check_corner(path, corner)
    return path


# The three cards hold the same model names and differ only in parameter values, so the title
# comment ("** ASAP TT models v1.0") is the one place where a card states its corner.
_CARD_TITLE = re.compile(r"^\*\*\s*ASAP\s+(\w+)\s+models\b", re.M)


def card_corner(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"corner guard: cannot read model card {path} ({error})") from None
    titles = _CARD_TITLE.findall(text)
    if len(titles) != 1:
        raise KitError(f"corner guard: {path} has {len(titles)} '** ASAP <corner> models' title lines, "
                       "so its corner is unknown")
    return titles[0].lower()


def check_corner(path, corner):
    found = card_corner(path)
    if found != corner:
        raise KitError(f"corner guard: the {corner} job would load {Path(path).name}, "
                       f"whose title names corner {found}")


def osdi_file(kit="asap7"):
    path = kit_dir(kit) / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise KitError(f"OSDI library missing: {path}")
    return path


def expected_models(flavour):
    suffix = sets.DEVICE_SUFFIX[flavour]
    return {f"nmos_{suffix}", f"pmos_{suffix}"}


# CUTTING

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def _strip_comment(line):
    return re.split(r"\s\$", line, maxsplit=1)[0].strip()


def _subckt_blocks(text):
    blocks = {}
    current = None
    for line in text.splitlines(keepends=True):
        head = line.split()
        if head and head[0].lower() == ".subckt":
            current = head[1]
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if head and head[0].lower() == ".ends":
                current = None
    return {name: "".join(lines) for name, lines in blocks.items()}


def _ended(block):
    last = block.rstrip().splitlines()[-1].split()
    return bool(last) and last[0].lower() == ".ends"


_cache = {}


def _kit_blocks(flavour, kit):
    path = netlist_file(flavour, kit)
    if path not in _cache:
        _cache[path] = _subckt_blocks(path.read_text())
    return _cache[path]


def cut_cell(cell_name, flavour, kit="asap7"):
    blocks = _kit_blocks(flavour, kit)
    if cell_name not in blocks:
        raise KitError(f"{cell_name} is not in {netlist_file(flavour, kit)}")
    top = blocks[cell_name]
    if not _ended(top):
        raise KitError(f"{netlist_file(flavour, kit)}: subckt {cell_name} has no .ends; is the file cut short?")
    called = []
    for line in logical_lines(top):
        words = _strip_comment(line).split()
        if words and words[0].lower().startswith("x"):
            called.append(words[-1])
    missing = [name for name in called if name not in blocks]
    if missing:
        raise KitError(f"{cell_name} calls subcircuits not in the kit file: {missing}")
    ordered = list(dict.fromkeys(called))
    cut = [name for name in ordered if not _ended(blocks[name])]
    if cut:
        raise KitError(f"{netlist_file(flavour, kit)}: subckt {cut[0]} has no .ends; is the file cut short?")
    return [blocks[name] for name in ordered] + [top]


def _rewrite_device(line):
    words = line.split()
    name = words[0]
    if not name.upper().startswith("M"):
        raise KitError(f"not a transistor line: {line.strip()}")
    kept = [word for word in words[1:] if not word.upper().startswith("W=") and not word.startswith("$")]
    return " ".join(["N" + name] + kept)


def prepare_text(cell_name, flavour, kit="asap7"):
    out = []
    for block in cut_cell(cell_name, flavour, kit):
        for line in block.splitlines():
            if re.match(r"^[Mm]\S*\s", line):
                out.append(_rewrite_device(line))
            else:
                out.append(line)
    return "\n".join(out) + "\n"


# PARSING

def parse(text, cell_name, flavour):
    blocks = _subckt_blocks(text)
    if cell_name not in blocks:
        raise KitError(f"{cell_name} missing from prepared netlist")
    netlist = Netlist(cell=cell_name, flavour=flavour, ports=[], text=text)
    for name, block in blocks.items():
        lines = [_strip_comment(line) for line in logical_lines(block)]
        header = lines[0].split()
        if name == cell_name:
            netlist.ports = header[2:]
            for line in lines[1:]:
                words = line.split()
                if not words:
                    continue
                if words[0].upper().startswith("NM"):
                    if len(words) < 6:
                        raise KitError(f"short device line in {cell_name}: {line}")
                    drain, gate, source, bulk, model = words[1:6]
                    netlist.devices[words[0]] = Device(words[0], drain, gate, source, bulk, model)
                elif words[0].upper().startswith("M"):
                    raise KitError(f"device {words[0]} of {cell_name} was not renamed for OSDI")
                elif words[0].lower().startswith("x"):
                    netlist.instances.append((words[0], words[1:-1], words[-1]))
        else:
            edges = []
            for line in lines[1:]:
                words = line.split()
                if words and words[0].lower().startswith("r"):
                    edges.append((words[1], words[2]))
            netlist.subckts[name] = (header[2:], edges)
    return netlist


def check_flavour(netlist):
    allowed = expected_models(netlist.flavour)
    wrong = sorted({f"{device.name}:{device.model}" for device in netlist.devices.values()
                    if device.model.lower() not in allowed})
    if not netlist.devices:
        raise KitError(f"{netlist.cell} has no devices")
    if wrong:
        raise KitError(f"flavour guard: {netlist.cell} is flavour {netlist.flavour} "
                       f"(models {sorted(allowed)}) but has devices {', '.join(wrong)}")


# CONNECTIVITY

class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def nets(netlist):
    """Union the nodes that a PM_ instance ties together through its resistors."""
    union = _Union()
    for _, nodes, subckt in netlist.instances:
        ports, edges = netlist.subckts[subckt]
        if len(ports) != len(nodes):
            raise KitError(f"instance of {subckt} has {len(nodes)} nodes for {len(ports)} ports")
        inner = _Union()
        for first, second in edges:
            inner.join(first, second)
        groups = {}
        for port, node in zip(ports, nodes):
            if port.lower() == "vss":
                continue
            groups.setdefault(inner.find(port), []).append(node)
        for members in groups.values():
            for node in members[1:]:
                union.join(members[0], node)
    return union


def output_stage(netlist, pin):
    """Devices whose channel touches the output pin's PM_ instance, with the terminal that reaches a rail."""
    target = f"PM_{netlist.cell}%{pin}"
    instances = [inst for inst in netlist.instances if inst[2] == target]
    if len(instances) != 1:
        raise KitError(f"{netlist.cell}: expected one {target} instance, found {len(instances)}")
    _, nodes, _ = instances[0]
    ports = netlist.subckts[target][0]
    output_nodes = {node for port, node in zip(ports, nodes) if port.lower() != "vss"}
    union = nets(netlist)
    rails = {union.find(rail) for rail in RAILS}
    rail_name = {union.find(rail): rail for rail in RAILS}

    stage = []
    for device in netlist.devices.values():
        for terminal, other in (("drain", "source"), ("source", "drain")):
            if getattr(device, terminal) in output_nodes:
                source_net = getattr(device, other)
                rail = _trace_to_rail(netlist, union, source_net, rails, output_nodes)
                if rail is None:
                    raise KitError(f"{netlist.cell}: {device.name} {other} {source_net} reaches no rail")
                polarity = "n" if device.model.lower().startswith("n") else "p"
                stage.append(OutputDevice(device.name, polarity, terminal, other, source_net, rail_name[rail]))
                break
    if not stage:
        raise KitError(f"{netlist.cell}: no device reaches {pin}")
    return stage


def _trace_to_rail(netlist, union, start, rails, output_nodes):
    blocked = {union.find(node) for node in output_nodes}
    seen = {union.find(start)}
    frontier = [union.find(start)]
    while frontier:
        net = frontier.pop()
        if net in rails:
            return net
        for device in netlist.devices.values():
            ends = (union.find(device.drain), union.find(device.source))
            if net in ends:
                other = ends[1] if ends[0] == net else ends[0]
                if other not in seen and other not in blocked:
                    seen.add(other)
                    frontier.append(other)
    return None


# SOURCE RESISTORS

@dataclass
class SourceResistor:
    name: str
    node: str             # new node between the devices' source terminals and the source net
    source_net: str
    pin: str
    polarity: str
    ohms: float
    devices: list         # (device name, terminal)


def source_resistors(netlist, ohms):
    """One resistor per output pin, polarity and source node. ohms maps (pin, polarity) to a resistance.
    Fingers whose sources meet at one node share its resistor, so that the whole stage current passes
    R_s and the drop at I_sat is R_s times I_sat, as in the thesis's single device."""
    resistors, owners = [], {}
    for pin, polarity in sorted(ohms):
        value = ohms[(pin, polarity)]
        if value is None or not math.isfinite(value) or value <= 0:
            raise KitError(f"{netlist.cell}: source resistance {value} for {pin} {polarity} is not positive")
        stage = [device for device in output_stage(netlist, pin) if device.polarity == polarity]
        if not stage:
            raise KitError(f"{netlist.cell}: no {polarity}-channel device in the output stage of {pin}")
        groups = {}
        for device in stage:
            if owners.setdefault(device.name, pin) != pin:
                raise KitError(f"{netlist.cell}: {device.name} is in the output stages of {owners[device.name]} "
                               f"and {pin}")
            groups.setdefault(device.source_net, []).append(device)
        for index, (net, members) in enumerate(sorted(groups.items()), 1):
            tag = f"{pin}_{polarity}{index}"
            resistors.append(SourceResistor(f"Rsource_{tag}", f"source_{tag}", net, pin, polarity, value,
                                            [(device.name, device.source_terminal) for device in members]))
    return resistors


TERMINAL_POSITION = {"drain": 1, "source": 3}


def with_source_resistors(netlist, resistors):
    """The prepared netlist with each resistor between its devices' source terminals and the source net;
    every other line is kept as it is."""
    moved = {}
    for resistor in resistors:
        for device, terminal in resistor.devices:
            moved[device] = (TERMINAL_POSITION[terminal], resistor)
    taken = {node.lower() for node in _node_names(netlist.text)}
    for resistor in resistors:
        if resistor.node.lower() in taken:
            raise KitError(f"{netlist.cell}: node {resistor.node} is already in the netlist")

    out, current, placed = [], None, set()
    for line in netlist.text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif current == netlist.cell and words and words[0].lower() == ".ends":
            out += [f"{resistor.name} {resistor.node} {resistor.source_net} {resistor.ohms:.6g}"
                    for resistor in resistors]
            current = None
        elif current == netlist.cell and words and words[0] in moved:
            position, resistor = moved[words[0]]
            if words[position] != resistor.source_net:
                raise KitError(f"{netlist.cell}: {words[0]} has {words[position]} where its source "
                               f"{resistor.source_net} was found")
            words[position] = resistor.node
            line = " ".join(words)
            placed.add(words[0])
        out.append(line)
    missing = sorted(set(moved) - placed)
    if missing:
        raise KitError(f"{netlist.cell}: no device line for {', '.join(missing)}")
    return "\n".join(out) + "\n"


def _node_names(text):
    names = set()
    for line in logical_lines(text):
        words = _strip_comment(line).split()
        if words and not words[0].startswith(("*", ".", "+")):
            names.update(words[1:])
    return names


# RUN FOLDERS

def spiceinit_text(kit="asap7"):
    return f"osdi {osdi_file(kit)}\nset num_threads=1\n"


def write_spiceinit(folder, kit="asap7"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(kit))


def prepare(cell, flavour, out_dir, kit="asap7"):
    """Write the prepared netlist of one cell and return its path and parsed form."""
    cell_name = sets.full_name(cell, flavour)
    text = prepare_text(cell_name, flavour, kit)
    netlist = parse(text, cell_name, flavour)
    check_flavour(netlist)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell_name}.sp"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path, netlist


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()
