import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ... import sets


CORNER = "tt"
SEGMENTS = 20          # pi sections per wired net
EDGES = ("rise", "fall")
FLIP = {"rise": "fall", "fall": "rise"}


class PathError(Exception):
    pass


# PATHS

@dataclass
class Receiver:
    cell: str
    input: str
    sides: dict = field(default_factory=dict)
    load: float = 0.0   # fF on each of its outputs


@dataclass
class Stage:
    cell: str
    input: str
    output: str
    sides: dict = field(default_factory=dict)    # side input -> 0 or 1
    fanout: list = field(default_factory=list)   # receivers beside the path on the output net


@dataclass
class Wire:
    resistance: float   # ohm, whole net
    capacitance: float  # fF, whole net


@dataclass
class TimingPath:
    name: str
    stages: list
    slew: float | str           # ps, 10-90 % at the input port, or "largest" for the last index slew
    load: float                 # fF on the output port and on every spare output of a path stage
    wires: list | None = None   # one Wire or None per internal net, written as SPEF
    over_limit: bool = False    # built to break a limit: judged on OpenSTA's flag, not on delay
    expect_over: bool | None = None   # fan-out family: whether ngspice puts the first net over its limit

    @property
    def spef(self):
        return any(self.wires or [])

    @property
    def cells(self):
        names = []
        for stage in self.stages:
            names += [stage.cell] + [receiver.cell for receiver in stage.fanout]
        return list(dict.fromkeys(names))

    def drives(self, cell):
        return any(stage.cell == cell for stage in self.stages)

    def receives(self, cell):
        return any(stage.cell == cell for stage in self.stages[1:]) or any(
            receiver.cell == cell for stage in self.stages for receiver in stage.fanout)


def layer_rc(layer, header, setrc=None):
    """Resistance (ohm) and capacitance (fF) per micron of a routing layer, from the platform's setRC.tcl,
    whose numbers are in the Liberty's resistance and capacitance units."""
    if setrc is None:
        home = os.environ.get("FLOW_HOME")
        if not home:
            raise PathError("FLOW_HOME is not set, cannot find the asap7 platform's setRC.tcl")
        setrc = Path(home) / "platforms" / "asap7" / "setRC.tcl"
    file = Path(setrc)
    units = (header.units["resistance"][0], header.units["capacitance"][0])
    if not (abs(units[0] / 1e3 - 1) < 1e-9 and abs(units[1] / 1e-15 - 1) < 1e-9):
        raise PathError(f"setRC.tcl is read in kohm and fF per micron, and the Liberty's units are {units}")
    try:
        text = file.read_text()
    except OSError as error:
        raise PathError(f"cannot read {file}: {error}") from None
    match = re.search(rf"^set_layer_rc -layer {re.escape(layer)} -resistance (\S+) -capacitance (\S+)\s*$", text,
                      re.MULTILINE)
    if not match:
        raise PathError(f"{file} has no layer {layer}")
    resistance, capacitance = (float(value) for value in match.groups())
    return resistance * 1e3, capacitance


INV = Stage("INVx8_ASAP7_75t_R", "A", "Y")
BUF = Stage("BUFx4f_ASAP7_75t_R", "A", "Y")
XOR = Stage("XOR2xp5_ASAP7_75t_SL", "A", "Y", {"B": 0})
AOI = Stage("AOI22xp5_ASAP7_75t_L", "A1", "Y", {"A2": 1, "B1": 0, "B2": 0})
INV_LOAD = 5.76                 # fF, on the receivers' outputs and the path output
M2_LENGTH = 50.0                # um of M2 after the first INVx8 of the wired path


def _aoi_into(receivers):
    """AOI22xp5_L driving a number of INVx8_R, one of them on the path."""
    aoi = Stage("AOI22xp5_ASAP7_75t_L", "A1", "Y", {"A2": 1, "B1": 1, "B2": 0},
                [Receiver(INV.cell, "A", {}, INV_LOAD) for _ in range(receivers - 1)])
    return [aoi, INV]


def sample_paths(header, setrc=None):
    """The fixed path set of the sample; the wired path takes its M2 from setRC.tcl in the header's units."""
    resistance, capacitance = layer_rc("M2", header, setrc)
    wire = Wire(resistance * M2_LENGTH, capacitance * M2_LENGTH)
    return [
        TimingPath("p1", [INV, XOR, AOI, BUF], slew=20, load=INV_LOAD),
        TimingPath("p2", [INV, BUF, INV], slew=20, load=INV_LOAD),
        TimingPath("p3", _aoi_into(4), slew=40, load=INV_LOAD),
        TimingPath("p3s", _aoi_into(4), slew="largest", load=INV_LOAD),
        TimingPath("p4", [INV, XOR, AOI, BUF], slew=20, load=INV_LOAD, wires=[wire, None, None]),
        TimingPath("p5", [BUF, Stage("AOI22xp5_ASAP7_75t_L", "B2", "Y", {"A1": 0, "A2": 0, "B1": 1}),
                          Stage("XOR2xp5_ASAP7_75t_SL", "B", "Y", {"A": 1}), INV], slew=80, load=INV_LOAD),
        TimingPath("p6", [Stage("XOR2xp5_ASAP7_75t_SL", "A", "Y", {"B": 1},
                                [Receiver(BUF.cell, "A", {}, INV_LOAD) for _ in range(2)]), BUF], slew=40,
                   load=INV_LOAD),
        TimingPath("p7", [INV, Stage("FAx1_ASAP7_75t_R", "A", "CON", {"B": 1, "CI": 0}), INV], slew=20,
                   load=INV_LOAD),
        TimingPath("over", _aoi_into(5), slew="largest", load=INV_LOAD, over_limit=True),
        TimingPath("p8", [BUF, XOR, AOI, BUF], slew=20, load=INV_LOAD),
        TimingPath("p9", [BUF, XOR, AOI, BUF], slew=20, load=INV_LOAD, wires=[wire, None, None]),
        TimingPath("p10", [BUF, Stage("AOI22xp5_ASAP7_75t_L", "B2", "Y", {"A1": 0, "A2": 0, "B1": 1}),
                           Stage("XOR2xp5_ASAP7_75t_SL", "B", "Y", {"A": 1}), BUF], slew=80, load=INV_LOAD),
    ] + fanout_family()


# FAN-OUT FAMILY

FANOUT_LOAD = 1.0               # fF on every receiver output of the family
FANOUT_DRIVERS = [INV, BUF, Stage("XOR2xp5_ASAP7_75t_SL", "A", "Y", {"B": 1}),
                  Stage("AOI22xp5_ASAP7_75t_L", "B1", "Y", {"A1": 0, "A2": 1, "B2": 1})]
FANOUT_RECEIVERS = [INV.cell, BUF.cell]
# Least count of receivers at which ngspice puts the driven net more than 5 % or 2 ps over its
# max_transition at the largest index slew, found by bisection with these decks (commit 4f1fea0) on the
# sample libraries of commit 34fa060; bracket() fails a member when a change moves the crossing
FANOUT_COUNTS = {
    (INV.cell, INV.cell): 52, (INV.cell, BUF.cell): 229,
    (BUF.cell, INV.cell): 32, (BUF.cell, BUF.cell): 144,
    ("XOR2xp5_ASAP7_75t_SL", INV.cell): 5, ("XOR2xp5_ASAP7_75t_SL", BUF.cell): 23,
    ("AOI22xp5_ASAP7_75t_L", INV.cell): 5, ("AOI22xp5_ASAP7_75t_L", BUF.cell): 19,
}


def _short(cell):
    base, flavour = sets.split_name(cell)
    return f"{base}_{flavour}"


def fanout_path(driver, receiver, count, expect_over=None):
    """The driver into count inputs A of the receiver, one of them on the path, every receiver output with
    FANOUT_LOAD, at the largest index slew."""
    if count < 1:
        raise PathError(f"a fan-out of {count} receivers")
    first = Stage(driver.cell, driver.input, driver.output, dict(driver.sides),
                  [Receiver(receiver, "A", {}, FANOUT_LOAD) for _ in range(count - 1)])
    return TimingPath(f"fan_{_short(driver.cell)}_{_short(receiver)}_{count}", [first, Stage(receiver, "A", "Y")],
                      slew="largest", load=FANOUT_LOAD, expect_over=expect_over)


def fanout_family(counts=None):
    """Each driver into each receiver, one under, at and one over the count at which ngspice crosses."""
    counts = FANOUT_COUNTS if counts is None else counts
    family = []
    for driver in FANOUT_DRIVERS:
        for receiver in FANOUT_RECEIVERS:
            crossing = counts.get((driver.cell, receiver))
            if not isinstance(crossing, int) or crossing < 2:
                raise PathError(f"no fan-out count for {driver.cell} into {receiver}")
            family += [fanout_path(driver, receiver, count, count >= crossing)
                       for count in (crossing - 1, crossing, crossing + 1)]
    # The review case that opened the family (R27), 15 % over in ngspice
    family.append(fanout_path(BUF, INV.cell, 35, True))
    return family


CHAIN = (("INVx8", "A", {}), ("BUFx4f", "A", {}), ("AOI22xp5", "A1", {"A2": 1, "B1": 0, "B2": 0}),
         ("XOR2xp5", "A", {"B": 0}), ("MAJIxp5", "A", {"B": 1, "C": 0}))


def chain_paths(written, fixed):
    """One chain per flavour through its written cells, ending in its INVx8, for every flavour with a written
    cell that the fixed paths leave without a judged path as driver or as receiver (the library set)."""
    judged = [path for path in fixed if not path.over_limit and set(path.cells) <= set(written)]
    uncovered = {cell for cell in written
                 if not any(path.drives(cell) for path in judged) or not any(path.receives(cell) for path in judged)}
    chains = []
    for flavour in sets.FLAVOURS:
        if not any(sets.split_name(cell)[1] == flavour for cell in uncovered):
            continue
        stages = [Stage(sets.full_name(base, flavour), pin, "Y", dict(sides)) for base, pin, sides in CHAIN
                  if sets.full_name(base, flavour) in written]
        inverter = sets.full_name("INVx8", flavour)
        if inverter in written:
            stages.append(Stage(inverter, "A", "Y"))
        if len(stages) > 1:
            chains.append(TimingPath(f"chain_{flavour}", stages, slew=20, load=INV_LOAD))
    return chains


# REGISTER PATHS

@dataclass
class RegisterPath:
    """CLK to QN of one flip-flop, through logic, into D of another on the same clock."""
    name: str
    launch: str                 # flip-flop cell
    logic: list                 # Stages between QN and the capturing D, without side inputs
    capture: str                # flip-flop cell
    slew: float                 # ps at the clock port
    load: float                 # fF on the capturing register's QN
    over_limit: bool = False
    spef: bool = False

    @property
    def cells(self):
        return list(dict.fromkeys([self.launch] + [stage.cell for stage in self.logic] + [self.capture]))

    def instances(self):
        """(instance, cell, input pin, output pin) along the path, the capturing register last."""
        items = [("u1", self.launch, CLOCK_PIN, REGISTER_OUTPUT)]
        items += [(f"u{k + 2}", stage.cell, stage.input, stage.output) for k, stage in enumerate(self.logic)]
        return items + [(f"u{len(self.logic) + 2}", self.capture, DATA_PIN, REGISTER_OUTPUT)]


CLOCK_PIN, DATA_PIN, REGISTER_OUTPUT = "CLK", "D", "QN"
REGISTER_PERIOD = 10000.0   # ps, long enough that no check of the capturing register concerns the gate


def register_paths():
    # BUFx4f_R stands between the registers, because INVx8_R is left out of the library (R27)
    return [RegisterPath("r1", "DFFHQNx1_ASAP7_75t_R", [Stage(BUF.cell, "A", "Y")], "DFFHQNx1_ASAP7_75t_R",
                         slew=40, load=INV_LOAD)]


def register_chains(written, fixed):
    """For every written register that no fixed register path launches and captures, one path from the register
    through its flavour's BUFx4f into D of the same cell (the library set)."""
    covered = {cell for path in fixed for cell in (path.launch, path.capture)}
    found = []
    for cell in sorted(written):
        base, flavour = sets.split_name(cell)
        if base not in sets.REGISTERS or cell in covered:
            continue
        buffer = sets.full_name("BUFx4f", flavour)
        logic = [Stage(buffer, "A", "Y")] if buffer in written else []
        found.append(RegisterPath(f"r_{base}_{flavour}", cell, logic, cell, slew=40, load=INV_LOAD))
    return found

