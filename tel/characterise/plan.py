import itertools
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import definition as cell_definition

MODEL_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib")
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# Inputs that select which rail of a cell rises first while its settled outputs equal CLK. Their
# value splits the CLK arcs by when, and they are held against the CLK rise by a setup and hold.
CONDITIONS = {"SR2TEL_X1": ("D",)}


@dataclass(frozen=True)
class Register:
    """A cell that takes the first of a rail pair while the clock is high and launches it at the next rise."""
    true_rail: str
    false_rail: str
    reset: str
    # inner nodes of the arbiter, the master and the slave, each as (node, level): the arbiter as
    # after D rose first, the master with nothing decided and the slave with 0 stored
    arbiter: tuple = ()
    master: tuple = ()
    slave: tuple = ()
    # the stored bit as the Liberty's internal node, which the CLK arcs' when names
    state: str = "IQ"

    def start(self, state, clock):
        """Inner nodes that the input state leaves bistable or floating, each with the level (0 or 1) it starts from."""
        high, released = state[clock], state[self.reset]
        decided = high and (state[self.true_rail] or state[self.false_rail])
        held = []
        if high and state[self.true_rail] and state[self.false_rail]:
            held += self.arbiter
        if high and released and not decided:
            held += self.master
        if not high and released:
            held += self.slave
        return dict(held)


REGISTERS = {"TEL_DFFR": Register("D", "D_N", "RESET_B", (("ARB", 0), ("ARB_N", 1)), (("MASTER", 0), ("MASTER_N", 0)),
                                  (("SLAVE", 0), ("SLAVE_B", 1), ("SLAVE_N", 1), ("SLAVE_N_B", 0)))}


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def model_sections(self):
        return {
            "cornerMOSlv.lib": f"mos_{self.process}",
            "cornerMOShv.lib": f"mos_{self.process}",
            "cornerRES.lib": f"res_{self.res}",
            "cornerCAP.lib": f"cap_{self.cap}",
            "cornerHBT.lib": "hbt_typ",
            "cornerDIO.lib": f"dio_{self.process}",
        }


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    edges: tuple
    states: tuple = field(compare=False)
    when: tuple = ()
    stored: int = None

    @property
    def name(self):
        suffix = "".join(f"_{name}{value}" for name, value in self.when)
        return f"{self.pin}_{self.output}{suffix}"

    @property
    def condition(self):
        return when_expression(dict(self.when)) if self.when else ""


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict
    netlist: Path
    width: float
    clock: str
    arcs: list = field(default_factory=list)
    conditions: tuple = ()
    register: Register = None


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    root = Path(root)
    if (root / "libs.tech").is_dir():
        return root
    if (root / "ihp-sg13g2" / "libs.tech").is_dir():
        return root / "ihp-sg13g2"
    raise CharacteriseError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")


def load_corners(path, names=None):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise CharacteriseError(f"{path}: a corner has no {error.args[0]}") from None
        corners.append(corner)
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    if names:
        known = {corner.name: corner for corner in corners}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise CharacteriseError(f"{path}: no corner {', '.join(unknown)}; corners are {', '.join(known)}")
        corners = [known[name] for name in names]
    return corners


def model_header(corner, kit):
    models = kit / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / library} {section}" for library, section in corner.model_sections().items()]
    for library in MODEL_LIBRARIES:
        if not (models / library).is_file():
            raise CharacteriseError(f"{models / library}: missing from the kit")
    return lines


def spiceinit(kit):
    folder = kit / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (folder / name).is_file():
            raise CharacteriseError(f"{folder / name}: missing from the kit")
        lines.append(f"osdi {folder / name}")
    return "\n".join(lines) + "\n"


def subckt_ports(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist; run signoff extract signoff/tel.toml {name} first")
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise CharacteriseError(f"{netlist}: no .subckt {name}")


def lef_width(lef, name):
    lef = Path(lef)
    if not lef.is_file():
        raise CharacteriseError(f"{lef}: no LEF for the cell's area; build the views first")
    inside = False
    for line in lef.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["MACRO", name]:
            inside = True
        elif inside and fields[:1] == ["SIZE"]:
            try:
                return float(fields[1])
            except (IndexError, ValueError):
                break
    raise CharacteriseError(f"{lef}: no SIZE for MACRO {name}")


def load_cell(name, netlists, lefs, clock="CLK", cells=cell_definition.CELLS, conditions=None, registers=None):
    try:
        definition = cell_definition.load(name, cells)
    except cell_definition.DefinitionError as error:
        raise CharacteriseError(str(error)) from None
    netlist = Path(netlists) / f"{name}.spice"
    ports = subckt_ports(netlist, name)
    if sorted(ports) != sorted(definition.pin_names):
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} are not the pins {' '.join(definition.pin_names)}")
    if clock not in definition.inputs:
        raise CharacteriseError(f"{name}: no precharge input {clock}")
    functions = {output: definition.pin(output).function for output in definition.outputs}
    conditions = CONDITIONS if conditions is None else conditions
    cell = Cell(name, ports, definition.inputs, definition.outputs, functions, netlist,
                lef_width(Path(lefs) / f"{name}.lef", name), clock, conditions=tuple(conditions.get(name, ())))
    for pin in cell.conditions:
        if pin not in cell.inputs or pin == clock:
            raise CharacteriseError(f"{name}: condition {pin} is not a data input")
        if any(pin in cell_definition.names(function) for function in functions.values()):
            raise CharacteriseError(f"{name}: condition {pin} appears in a function, so it is no side condition")
    registers = REGISTERS if registers is None else registers
    if name in registers:
        cell.register = registers[name]
        _check_register(cell)
        cell.arcs = register_arcs(cell)
    else:
        cell.arcs = plan_arcs(cell)
    return cell


def _check_register(cell):
    register = cell.register
    if cell.conditions:
        raise CharacteriseError(f"{cell.name}: a register takes no conditions")
    if any(function != cell.clock for function in cell.functions.values()):
        raise CharacteriseError(f"{cell.name}: the outputs of a register settle to {cell.clock}")
    pins = (register.true_rail, register.false_rail, register.reset)
    missing = [pin for pin in pins if pin not in cell.inputs or pin == cell.clock]
    if missing or len(set(pins)) != 3:
        raise CharacteriseError(f"{cell.name}: register pins {' '.join(pins)} are not three data inputs")
    if len(cell.outputs) != 2:
        raise CharacteriseError(f"{cell.name}: a register needs a single output pair")


def register_arcs(cell):
    """CLK to each output in each stored bit, with the stored bit as its when.

    The bit stored at the last CLK fall decides which rail rises first, so each output is timed
    with 1 and with 0 stored: as the asserted rail in one and as the late rail in the other. The
    data rails are low and the reset is off during the timed edges.
    """
    register = cell.register
    state = {register.true_rail: 0, register.false_rail: 0, register.reset: 1}
    return [Arc(cell.clock, output, ("rise", "fall"), (dict(state),), ((register.state, stored),), stored)
            for stored in (1, 0) for output in cell.outputs]


def plan_arcs(cell):
    """Every input to output arc with the side states that let it switch.

    The precharge input times both edges. A data input is timed rising only,
    with the clock high, because it may not fall while the clock is high.
    A cell with conditions gets one arc for each value of them, with that
    value as its when.
    """
    arcs = []
    for output in cell.outputs:
        function = cell.functions[output]
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            states = []
            for values in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, values))
                low = cell_definition.evaluate(function, {**state, pin: 0})
                high = cell_definition.evaluate(function, {**state, pin: 1})
                if high and not low:
                    states.append(state)
                elif low and not high:
                    raise CharacteriseError(f"{cell.name}: {output} falls as {pin} rises; TEL functions are positive")
            if not states:
                continue
            edges = ("rise", "fall") if pin == cell.clock else ("rise",)
            if not cell.conditions:
                arcs.append(Arc(pin, output, edges, tuple(states)))
                continue
            for values in itertools.product((1, 0), repeat=len(cell.conditions)):
                when = tuple(zip(cell.conditions, values))
                chosen = tuple(state for state in states if all(state[name] == value for name, value in when))
                if chosen:
                    arcs.append(Arc(pin, output, edges, chosen, when))
    return arcs


def state_text(state):
    return " ".join(f"{name}={value}" for name, value in state.items())


def when_expression(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def node(pin):
    return pin.lower()
