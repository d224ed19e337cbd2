import os
import re
from pathlib import Path

from .rules import CurrentError


CELL_LEF = "asap7sc7p5t_28_{flavour}_1x_*.lef"
TECH_LEF = "asap7_tech_*.lef"


# LEF

def lef_folder(kit="asap7"):
    if kit != "asap7":
        raise CurrentError(f"no LEF known for kit '{kit}'")
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise CurrentError("FLOW_HOME is not set, cannot find the asap7 LEF folder")
    folder = Path(home) / "platforms" / "asap7" / "lef"
    if not folder.is_dir():
        raise CurrentError(f"FLOW_HOME={home} holds no asap7 LEF: {folder} does not exist")
    return folder


def _one(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        raise CurrentError(f"{folder} holds {len(found)} files named {pattern}, not one")
    return found[0]


def cell_lef(folder, flavour):
    return _one(folder, CELL_LEF.format(flavour=flavour))


def tech_lef(folder):
    return _one(folder, TECH_LEF)


def layer_types(path):
    """Type of every layer that a technology LEF defines (ROUTING, CUT, ...)."""
    types, layer = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0] == "LAYER" and not line[:1].isspace():
            layer = words[1]
        elif layer and len(words) >= 2 and words[0] == "TYPE":
            types.setdefault(layer, words[1])
        elif layer and words == ["END", layer]:
            layer = None
    if not types:
        raise CurrentError(f"{path} defines no layer")
    return types


_RECT = re.compile(r"RECT\s+(?:MASK\s+\d+\s+)?(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;")


def pin_shapes(path, cell):
    """Direction and rectangles (width and height in um, with their lines) per layer of every pin of one macro.
    A shape that is not a RECT is refused, because its width is not read."""
    lines = Path(path).read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.split() == ["MACRO", cell]), None)
    if start is None:
        raise CurrentError(f"{path} has no MACRO {cell}")
    pins, pin, port, layer = {}, None, False, None
    for index in range(start + 1, len(lines)):
        number, text = index + 1, lines[index].split("#", 1)[0].strip()
        words = text.split()
        if not words:
            continue
        if words == ["END", cell]:
            return pins
        if pin is None:
            if words[0] == "PIN" and len(words) == 2:
                pin = words[1]
                pins[pin] = {"direction": None, "layers": {}, "line": number}
            continue
        if words == ["END", pin]:
            pin, port, layer = None, False, None
        elif not port:
            if words[0] == "DIRECTION" and len(words) >= 2:
                pins[pin]["direction"] = words[1].rstrip(";")
            elif words[0] == "PORT":
                port = True
        elif words == ["END"]:
            port, layer = False, None
        elif words[0] == "LAYER" and len(words) >= 2:
            layer = words[1].rstrip(";")
        elif words[0] == "RECT" and layer and (match := _RECT.fullmatch(text)):
            left, bottom, right, top = (float(value) for value in match.groups())
            # Rounded to 1e-6 um, so that coordinates on the LEF grid give exact widths
            pins[pin]["layers"].setdefault(layer, []).append((round(abs(right - left), 6), round(abs(top - bottom), 6),
                                                              number))
        else:
            raise CurrentError(f"{path}:{number}: pin {pin} of {cell}: cannot read {text!r}")
    raise CurrentError(f"{path}: MACRO {cell} has no END")


def output_widths(path, cell, outputs, types):
    """Narrowest width of each output pin's shapes on each of its layers, in um; a pin with no shape fails."""
    pins = pin_shapes(path, cell)
    found = {}
    for name in outputs:
        pin = pins.get(name)
        if pin is None:
            raise CurrentError(f"{path}: MACRO {cell} has no PIN {name}")
        if pin["direction"] != "OUTPUT":
            raise CurrentError(f"{path}:{pin['line']}: pin {name} of {cell} is {pin['direction']}, not OUTPUT")
        if not pin["layers"]:
            raise CurrentError(f"{path}:{pin['line']}: output pin {name} of {cell} has no shape")
        found[name] = {}
        for layer, shapes in pin["layers"].items():
            width, line = min((min(across, along), line) for across, along, line in shapes)
            if layer not in types:
                raise CurrentError(f"{path}:{line}: layer {layer} of pin {name} is not in the technology LEF")
            if width <= 0:
                raise CurrentError(f"{path}:{line}: a shape of pin {name} of {cell} on {layer} has no width")
            found[name][layer] = {"width_um": width, "shapes": len(shapes), "line": line, "type": types[layer]}
    return found
