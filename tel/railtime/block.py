import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from tel import specify

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
CLOCK_COLUMNS = ["corner", "instance", "cell", "rise_ns", "fall_ns", "rise_slew_ns", "fall_slew_ns"]
SETUP_CELL = "TEL_DFFR"
SETUP_PINS = ("D", "D_N")

VERILOG_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+'[bdhoBDHO][0-9a-fA-FxzXZ_]+|\d+)
  | (?P<symbol>[()\[\]:;,.{}=])
""", re.S | re.X)
SPEF_UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6}
LIBERTY_CAP_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
LIBERTY_TIME_UNITS = {"1ps": 1e-3, "1ns": 1.0, "10ps": 1e-2, "100ps": 1e-1}


class BlockError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    line: int = 0


@dataclass
class Netlist:
    """A flat module: its ports, its nets (bus bits as name[index]) and its instances by name."""

    module: str
    path: str
    ports: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)

    def pins_on(self, net):
        """Every (instance, pin) on net, in the file's order."""
        if not hasattr(self, "_pins"):
            self._pins = {}
            for instance in self.instances.values():
                for pin, connected in instance.pins.items():
                    if connected is not None:
                        self._pins.setdefault(connected, []).append((instance, pin))
        return self._pins.get(net, [])

    def of_cell(self, cell):
        return [instance for instance in self.instances.values() if instance.cell == cell]


@dataclass(frozen=True)
class ClockPin:
    rise_ns: float
    fall_ns: float
    rise_slew_ns: float
    fall_slew_ns: float
    cell: str = ""


@dataclass(frozen=True)
class Clock:
    period_ns: float
    high_ns: float
    name: str = "clk"


def _read(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise BlockError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: cannot read the {what}: {error}") from None


# flat verilog

def _verilog_tokens(text, path):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if not match:
            raise BlockError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class _Cursor:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None, self.last_line())

    def last_line(self):
        return self.tokens[-1][2] if self.tokens else 1

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            raise BlockError(f"{self.path}:{token[2]}: the file ends inside a module")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = repr(value) if value else f"a {kind}"
            raise BlockError(f"{self.path}:{token[2]}: {token[1]!r} where {wanted} was expected")
        self.index += 1
        return token

    def at(self, value):
        return self.peek()[1] == value and self.peek()[0] == "symbol"


def _range(cursor):
    if not cursor.at("["):
        return None
    cursor.take("symbol", "[")
    high = int(cursor.take("number")[1])
    cursor.take("symbol", ":")
    low = int(cursor.take("number")[1])
    cursor.take("symbol", "]")
    return high, low


def _bits(name, width):
    if width is None:
        return [name]
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def _net(cursor, netlist):
    """A net reference in a pin: a scalar or one bit of a bus."""
    _, name, line = cursor.take("name")
    if cursor.at("["):
        cursor.take("symbol", "[")
        index = int(cursor.take("number")[1])
        cursor.take("symbol", "]")
        name = f"{name}[{index}]"
    if name not in netlist.nets:
        raise BlockError(f"{netlist.path}:{line}: net {name} is not declared as a single bit")
    return name


def read_netlist(path):
    """The flat module that OpenROAD's write_verilog gives: declarations and cell instances with
    named pins. Anything else (assign, concatenation, a second module) is refused."""
    path = str(path)
    cursor = _Cursor(_verilog_tokens(_read(path, "netlist"), path), path)
    if cursor.peek()[0] is None:
        raise BlockError(f"{path}: no module")
    cursor.take("name", "module")
    _, module, _ = cursor.take("name")
    netlist = Netlist(module, path)
    header = []
    if cursor.at("("):
        cursor.take("symbol", "(")
        while not cursor.at(")"):
            header.append(cursor.take("name")[1])
            if not cursor.at(")"):
                cursor.take("symbol", ",")
        cursor.take("symbol", ")")
    cursor.take("symbol", ";")

    port_bits = set()
    while True:
        kind, word, line = cursor.take()
        if kind == "name" and word == "endmodule":
            break
        if kind != "name":
            raise BlockError(f"{path}:{line}: {word!r} where a declaration or an instance was expected")
        if word in ("input", "output", "inout", "wire"):
            width = _range(cursor)
            while True:
                _, name, here = cursor.take("name")
                for bit in _bits(name, width):
                    if bit in netlist.nets and (word != "wire" or bit not in port_bits):
                        raise BlockError(f"{path}:{here}: net {bit} is declared twice")
                    netlist.nets[bit] = here
                    if word != "wire":
                        port_bits.add(bit)
                if word != "wire":
                    netlist.ports[name] = (word, width)
                if cursor.at(";"):
                    cursor.take()
                    break
                cursor.take("symbol", ",")
            continue
        if word in ("assign", "module", "reg", "supply0", "supply1", "tri", "parameter", "defparam"):
            raise BlockError(f"{path}:{line}: {word} is not part of a flat cell netlist")

        _, name, _ = cursor.take("name")
        if name in netlist.instances:
            raise BlockError(f"{path}:{line}: instance {name} appears twice")
        pins = {}
        cursor.take("symbol", "(")
        while not cursor.at(")"):
            cursor.take("symbol", ".")
            _, pin, here = cursor.take("name")
            if pin in pins:
                raise BlockError(f"{path}:{here}: pin {pin} of {name} is connected twice")
            cursor.take("symbol", "(")
            pins[pin] = None if cursor.at(")") else _net(cursor, netlist)
            cursor.take("symbol", ")")
            if not cursor.at(")"):
                cursor.take("symbol", ",")
        cursor.take("symbol", ")")
        cursor.take("symbol", ";")
        netlist.instances[name] = Instance(name, word, pins, line)

    missing = [port for port in header if port not in netlist.ports]
    if missing:
        raise BlockError(f"{path}: ports {', '.join(missing)} of module {module} have no direction")
    if cursor.peek()[0] is not None:
        raise BlockError(f"{path}:{cursor.peek()[2]}: text after endmodule (a flat netlist has one module)")
    if not netlist.instances:
        raise BlockError(f"{path}: module {module} has no instance")
    return netlist


# spef

def _spef_name(token, names):
    if token.startswith("*"):
        if token not in names:
            raise KeyError(token)
        token = names[token]
    return re.sub(r"\\(.)", r"\1", token)


def read_spef(path):
    """Total capacitance of every *D_NET in fF, by net name with the name map applied."""
    path = str(path)
    text = _read(path, "SPEF")
    unit = None
    names = {}
    totals = {}
    section = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0]
        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise BlockError(f"{path}:{number}: cannot read the capacitance unit {line!r}")
            try:
                scale = float(words[1])
            except ValueError:
                raise BlockError(f"{path}:{number}: cannot read the capacitance unit {line!r}") from None
            unit = scale * SPEF_UNITS[words[2].upper()]
        elif keyword == "*NAME_MAP":
            section = "names"
        elif keyword.startswith("*") and keyword[1:].isdigit() and section == "names":
            if len(words) != 2:
                raise BlockError(f"{path}:{number}: cannot read the name map entry {line!r}")
            names[keyword] = words[1]
        elif keyword == "*D_NET":
            section = "net"
            if unit is None:
                raise BlockError(f"{path}:{number}: *D_NET before any *C_UNIT")
            if len(words) != 3:
                raise BlockError(f"{path}:{number}: cannot read {line!r}")
            try:
                net = _spef_name(words[1], names)
            except KeyError:
                raise BlockError(f"{path}:{number}: {words[1]} is not in the name map") from None
            try:
                total = float(words[2])
            except ValueError:
                raise BlockError(f"{path}:{number}: total capacitance {words[2]!r} of {net} is not a number") from None
            if not math.isfinite(total) or total < 0:
                raise BlockError(f"{path}:{number}: total capacitance {words[2]} of {net}")
            if net in totals:
                raise BlockError(f"{path}:{number}: net {net} has a second *D_NET")
            totals[net] = total * unit
        elif keyword.startswith("*") and not keyword[1:].isdigit():
            section = None if keyword not in ("*CONN", "*CAP", "*RES", "*END") else "net"
    if unit is None:
        raise BlockError(f"{path}: no *C_UNIT")
    if not totals:
        raise BlockError(f"{path}: no *D_NET")
    return totals


# clock arrival

def _number(text, what, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BlockError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{where}: {what} is {text}")
    return value


def read_clock(path, corner):
    """CLK arrival of every TEL cell at one corner, by instance."""
    path = str(path)
    text = _read(path, "clock arrival file")
    rows = [(number, line) for number, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise BlockError(f"{path}: no header and no rows")
    number, header = rows[0]
    if [word.strip() for word in header.split(",")] != CLOCK_COLUMNS:
        raise BlockError(f"{path}:{number}: header {header.strip()!r}, expected {','.join(CLOCK_COLUMNS)}")
    pins = {}
    corners = set()
    for number, line in rows[1:]:
        where = f"{path}:{number}"
        fields = next(csv.reader([line]))
        if len(fields) != len(CLOCK_COLUMNS):
            raise BlockError(f"{where}: {len(fields)} fields, expected {len(CLOCK_COLUMNS)}")
        row = dict(zip(CLOCK_COLUMNS, (value.strip() for value in fields)))
        if row["corner"] not in CORNERS:
            raise BlockError(f"{where}: corner {row['corner']!r} is none of {', '.join(CORNERS)}")
        if not row["instance"] or not row["cell"]:
            raise BlockError(f"{where}: no instance or cell")
        values = {name: _number(row[name], name, where) for name in CLOCK_COLUMNS[3:]}
        for name in ("rise_slew_ns", "fall_slew_ns"):
            if values[name] <= 0:
                raise BlockError(f"{where}: {name} {row[name]} is not positive")
        corners.add(row["corner"])
        if row["corner"] != corner:
            continue
        if row["instance"] in pins:
            raise BlockError(f"{where}: a second row for {row['instance']} at {corner}")
        pins[row["instance"]] = ClockPin(cell=row["cell"], **values)
    if not pins:
        raise BlockError(f"{path}: no row for corner {corner}; it holds {', '.join(sorted(corners)) or 'none'}")
    return pins


# sdc

def _sdc_commands(text):
    command = []
    start = 1
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not command:
            start = number
            if line.startswith("#"):
                continue
        if line.endswith("\\"):
            command.append(line[:-1])
            continue
        command.append(line)
        yield start, " ".join(command).strip()
        command = []
    if command:
        yield start, " ".join(command).strip()


def read_sdc_clock(path, port="clk"):
    """Period and high time of the one clock created on port."""
    path = str(path)
    text = _read(path, "SDC")
    found = []
    for number, command in _sdc_commands(text):
        where = f"{path}:{number}"
        if re.match(r"set_units\b", command):
            unit = re.search(r"-time\s+(\S+)", command)
            if unit and unit.group(1).lower() not in ("ns", "1ns"):
                raise BlockError(f"{where}: time unit {unit.group(1)}; the reader takes ns")
        if not re.match(r"create_clock\b", command):
            continue
        target = re.search(r"\[\s*get_ports\s+\{?\s*([^\s\]}]+)\s*\}?\s*\]", command)
        if not target:
            raise BlockError(f"{where}: create_clock on no port: {command!r}")
        if target.group(1) != port:
            continue
        period = re.search(r"-period\s+(\S+)", command)
        if not period:
            raise BlockError(f"{where}: create_clock on {port} has no -period")
        period_ns = _number(period.group(1), "period", where)
        if period_ns <= 0:
            raise BlockError(f"{where}: period {period.group(1)} is not positive")
        name = re.search(r"-name\s+(\S+)", command)
        waveform = re.search(r"-waveform\s+\{([^}]*)\}", command)
        if waveform:
            edges = waveform.group(1).split()
            if len(edges) != 2:
                raise BlockError(f"{where}: waveform {{{waveform.group(1)}}} is not one rise and one fall")
            rise, fall = (_number(edge, "waveform edge", where) for edge in edges)
            if rise != 0:
                raise BlockError(f"{where}: the clock rises at {rise} ns, and times here are taken from a rise at 0")
            high_ns = fall
        elif "-waveform" in command:
            raise BlockError(f"{where}: cannot read the waveform of {command!r}")
        else:
            # sdc's default waveform
            high_ns = period_ns / 2
        if not 0 < high_ns < period_ns:
            raise BlockError(f"{where}: high time {high_ns} ns is not within the period of {period_ns} ns")
        found.append(Clock(period_ns, high_ns, name.group(1) if name else port))
    if len(found) != 1:
        raise BlockError(f"{path}: {len(found)} create_clock commands on port {port}, expected exactly one")
    return found[0]


# liberty

class Pins(dict):
    """Input capacitance in pF by (cell, pin), with TEL_DFFR's setup against the CLK fall."""

    def __init__(self, caps, setup_ns, source):
        super().__init__(caps)
        self.setup_ns = setup_ns
        self.source = source


def _unit(library, name, units, source):
    if name == "capacitive_load_unit":
        values = library.complex.get(name)
        if not values or len(values) != 2:
            raise BlockError(f"{source}: no capacitive_load_unit")
        key = values[1].strip().lower()
        if key not in units:
            raise BlockError(f"{source}: capacitive_load_unit {values} is none of {', '.join(units)}")
        try:
            return float(values[0]) * units[key]
        except ValueError:
            raise BlockError(f"{source}: capacitive_load_unit {values}") from None
    value = library.attributes.get(name)
    if value is None or value.strip().lower() not in units:
        raise BlockError(f"{source}: {name} {value!r} is none of {', '.join(units)}")
    return units[value.strip().lower()]


def read_liberty_pins(path):
    """Every input pin's capacitance of a rising input (rise_capacitance, else capacitance), and the
    greatest entry of TEL_DFFR's setup_falling rise_constraint table on D and on D_N."""
    path = str(path)
    text = _read(path, "Liberty")
    try:
        library = specify.parse(text, path)
    except specify.LibertyError as error:
        raise BlockError(str(error)) from None
    if library.kind != "library":
        raise BlockError(f"{path}: the top group is {library.kind}, not library")
    capacitance = _unit(library, "capacitive_load_unit", LIBERTY_CAP_UNITS, path)
    time = _unit(library, "time_unit", LIBERTY_TIME_UNITS, path)

    caps = {}
    setup = {}
    for cell in library.named("cell"):
        if len(cell.arguments) != 1:
            raise BlockError(f"{path}: a cell group with arguments {cell.arguments}")
        name = cell.arguments[0]
        for pin in cell.named("pin"):
            if pin.attributes.get("direction") != "input":
                continue
            where = f"{path}: {name} pin {pin.arguments[0]}"
            value = pin.attributes.get("rise_capacitance", pin.attributes.get("capacitance"))
            if value is None:
                raise BlockError(f"{where}: no capacitance")
            cap = _number(value, "capacitance", where)
            if cap <= 0:
                raise BlockError(f"{where}: capacitance {value} is not positive")
            caps[name, pin.arguments[0]] = cap * capacitance
            if name != SETUP_CELL or pin.arguments[0] not in SETUP_PINS:
                continue
            tables = [table for timing in pin.named("timing")
                      if timing.attributes.get("timing_type") == "setup_falling"
                      and timing.attributes.get("related_pin") == "CLK"
                      for table in timing.named("rise_constraint")]
            if not tables:
                raise BlockError(f"{where}: no setup_falling rise_constraint against CLK")
            values = []
            for table in tables:
                if "values" not in table.complex:
                    raise BlockError(f"{where}: setup_falling table has no values")
                for row in table.complex["values"]:
                    try:
                        values += specify.numbers(row, where)
                    except specify.LibertyError as error:
                        raise BlockError(str(error)) from None
            if not values or not all(math.isfinite(value) for value in values):
                raise BlockError(f"{where}: setup_falling values {values}")
            setup[pin.arguments[0]] = max(values) * time
    missing = [pin for pin in SETUP_PINS if pin not in setup]
    if missing:
        raise BlockError(f"{path}: no {SETUP_CELL} input pin {', '.join(missing)} with a setup_falling table")
    return Pins(caps, setup, path)
