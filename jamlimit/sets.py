# Jobs start in the reverse of this order: the flip-flops first, whose sessions R22 asked to time first, then FAx1
CELLS = ["INVx8", "BUFx4f", "AOI22xp5", "XOR2xp5", "MAJIxp5", "FAx1", "DFFLQNx1", "DFFHQNx1"]
REGISTERS = {"DFFHQNx1", "DFFLQNx1"}
FLAVOURS = ["R", "L", "SL"]
CORNERS = ["tt", "ff", "ss"]
STUDY_CORNERS = ["tt"]   # of the series-resistance, wire and path studies

FAMILY = {  # shipped Liberty file of each cell
    "INVx8": "INVBUF",
    "BUFx4f": "INVBUF",
    "AOI22xp5": "AO",
    "XOR2xp5": "SIMPLE",
    "MAJIxp5": "SIMPLE",
    "FAx1": "SIMPLE",
    "DFFHQNx1": "SEQ",
    "DFFLQNx1": "SEQ",
}

VT = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
DEVICE_SUFFIX = {"R": "rvt", "L": "lvt", "SL": "slvt"}
MODEL_FILE = {"tt": "7nm_TT.pm", "ff": "7nm_FF.pm", "ss": "7nm_SS.pm"}

SETS = {
    "sample": [("INVx8", "R"), ("BUFx4f", "R"), ("XOR2xp5", "SL"), ("AOI22xp5", "L"), ("FAx1", "R"),
               ("DFFHQNx1", "R")],
    "library": [(cell, flavour) for flavour in FLAVOURS for cell in CELLS],
    "corners": [("INVx8", "R"), ("XOR2xp5", "SL")],
}
SET_CORNERS = {"sample": ["tt"], "library": CORNERS, "corners": ["ff", "ss"]}


def full_name(cell, flavour):
    return f"{cell}_ASAP7_75t_{flavour}"


def split_name(name):
    base, _, flavour = name.rpartition("_ASAP7_75t_")
    if not base or flavour not in FLAVOURS:
        raise ValueError(f"not an ASAP7 7.5-track cell name: {name}")
    return base, flavour
