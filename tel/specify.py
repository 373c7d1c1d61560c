import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import definition as cell_definition

GENERATOR = "python -m tel.specify"
TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)

# the table point that the Verilog delays are taken at (ns, pF)
SLEW = 0.05
LOAD = 0.005

# setup and hold of a data input against the rising clock
CHECKS = {"setup_rising": "setup", "hold_rising": "hold"}

# a register's checks against the falling clock, each on its own edge of the constrained pin
FALLING_CHECKS = {"setup_falling": "setup", "hold_falling": "hold", "recovery_falling": "recovery",
                  "removal_falling": "removal"}
EDGES = {"rise": "posedge", "fall": "negedge"}


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def named(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _tokens(text, source):
    position = 0
    line = 1
    tokens = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        line += text.count("\n", position, match.start())
        if match.group(2):
            tokens.append((match.group(2)[1:-1], line, True))
        elif not (match.group(1) or match.group(4)):
            tokens.append((match.group(3) or match.group(5), line, False))
        line += text.count("\n", match.start(), match.end())
        position = match.end()
    return tokens


def parse(text, source="liberty"):
    """The top group of a Liberty file, read strictly: anything unexpected is an error."""
    tokens = _tokens(text, source)
    if not tokens:
        raise LibertyError(f"{source}: empty")
    group, index = _group(tokens, 0, source)
    if index != len(tokens):
        raise LibertyError(f"{source}:{tokens[index][1]}: text after the library group")
    return group


def _expect(tokens, index, value, source):
    if index >= len(tokens):
        raise LibertyError(f"{source}: ends where {value!r} was expected")
    token, line, quoted = tokens[index]
    if token != value or quoted:
        raise LibertyError(f"{source}:{line}: {token!r} where {value!r} was expected")
    return index + 1


def _arguments(tokens, index, source):
    index = _expect(tokens, index, "(", source)
    values = []
    while True:
        if index >= len(tokens):
            raise LibertyError(f"{source}: ends inside parentheses")
        token, _, quoted = tokens[index]
        if token == ")" and not quoted:
            return values, index + 1
        if token == "," and not quoted:
            index += 1
            continue
        values.append(token)
        index += 1


def _group(tokens, index, source):
    kind, line, _ = tokens[index]
    arguments, index = _arguments(tokens, index + 1, source)
    index = _expect(tokens, index, "{", source)
    group = Group(kind, arguments)
    while True:
        if index >= len(tokens):
            raise LibertyError(f"{source}: group {kind} from line {line} is not closed")
        name, here, quoted = tokens[index]
        if name == "}" and not quoted:
            return group, index + 1
        if index + 1 >= len(tokens):
            raise LibertyError(f"{source}:{here}: {name!r} ends the file")
        following = tokens[index + 1][0]
        if following == ":":
            if index + 2 >= len(tokens):
                raise LibertyError(f"{source}:{here}: attribute {name} has no value")
            group.attributes[name] = tokens[index + 2][0]
            index = _expect(tokens, index + 3, ";", source)
        elif following == "(":
            arguments, after = _arguments(tokens, index + 1, source)
            if after < len(tokens) and tokens[after][0] == "{":
                child, index = _group(tokens, index, source)
                group.groups.append(child)
            else:
                group.complex[name] = arguments
                index = _expect(tokens, after, ";", source)
        else:
            raise LibertyError(f"{source}:{here}: {name!r} is neither an attribute nor a group")


def numbers(text, source):
    try:
        return [float(value) for value in text.split(",") if value.strip()]
    except ValueError:
        raise LibertyError(f"{source}: {text!r} holds something that is not a number") from None


def _grid(table, source):
    """Slew index, load index and rows of a 2-D table, checked for shape."""
    try:
        slews = numbers(table.complex["index_1"][0], source)
        loads = numbers(table.complex["index_2"][0], source)
        rows = [numbers(row, source) for row in table.complex["values"]]
    except KeyError as error:
        raise LibertyError(f"{source}: {table.kind} has no {error.args[0]}") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{source}: {table.kind} is not {len(slews)} by {len(loads)}")
    return slews, loads, rows


def table_value(table, slew, load, source):
    """The table's entry at the index points nearest to slew and load."""
    slews, loads, rows = _grid(table, source)
    row = min(range(len(slews)), key=lambda index: (abs(slews[index] - slew), index))
    column = min(range(len(loads)), key=lambda index: (abs(loads[index] - load), index))
    return rows[row][column]


def interpolate(table, slew, load, source):
    """Bilinear between the four table points around slew and load; outside the index is an error."""
    slews, loads, rows = _grid(table, source)
    row = _bracket(slews, slew, "slew", source)
    column = _bracket(loads, load, "load", source)
    share_slew = (slew - slews[row]) / (slews[row + 1] - slews[row])
    share_load = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = rows[row][column] + share_load * (rows[row][column + 1] - rows[row][column])
    high = rows[row + 1][column] + share_load * (rows[row + 1][column + 1] - rows[row + 1][column])
    return low + share_slew * (high - low)


def _bracket(index, value, what, source):
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{source}: the {what} index does not increase")
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{source}: {what} {value} lies outside {index[0]} to {index[-1]}")
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position
    return len(index) - 2


def _cell(library, name, source):
    for group in library.named("cell"):
        if group.arguments == [name]:
            return group
    raise LibertyError(f"{source}: no cell {name}")


def kit_delays(library, cell, pin, output, slew=SLEW, load=LOAD, source="liberty"):
    """Rise and fall delay of one arc of a cell, interpolated at slew and load."""
    for group in _cell(library, cell, source).named("pin"):
        if group.arguments != [output]:
            continue
        for timing in group.named("timing"):
            if timing.attributes.get("related_pin") == pin:
                tables = {table.kind: table for table in timing.groups}
                where = f"{source}: {cell} {pin} to {output}"
                return {edge: interpolate(tables[f"cell_{edge}"], slew, load, where)
                        for edge in ("rise", "fall") if f"cell_{edge}" in tables}
    raise LibertyError(f"{source}: {cell} has no arc from {pin} to {output}")


def kit_cycle_charge(library, cell, pin, output, vdd, slew=SLEW, load=LOAD, source="liberty"):
    """Charge from VDD in fC for one rise and one fall of the output, from the internal energy tables.

    The internal energy is taken as the supply energy less the C V^2 that charges the load, so one
    cycle draws (E_rise + E_fall) / V + C V."""
    for group in _cell(library, cell, source).named("pin"):
        if group.arguments != [output]:
            continue
        for power in group.named("internal_power"):
            if power.attributes.get("related_pin") != pin:
                continue
            tables = {table.kind: table for table in power.groups}
            where = f"{source}: {cell} {pin} to {output} internal power"
            missing = {"rise_power", "fall_power"} - set(tables)
            if missing:
                raise LibertyError(f"{where}: no {', '.join(sorted(missing))}")
            energy = sum(interpolate(tables[kind], slew, load, where) for kind in ("rise_power", "fall_power"))
            # pJ over V and pF times V, both in pC
            return 1000 * (energy / vdd + load * vdd)
    raise LibertyError(f"{source}: {cell} has no internal power from {pin} to {output}")


def _condition(when, where):
    """A Liberty when of pins, ! and & as a Verilog condition."""
    if not re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*(&!?[A-Za-z_][A-Za-z0-9_]*)*", when.replace(" ", "")):
        raise LibertyError(f"{where}: when {when!r} is not a product of pins")
    return " && ".join(when.replace(" ", "").split("&"))


def _delay(value):
    return f"{round(value, 3):.3f}"


def _delays(values):
    if len(values) == 1:
        return _delay(values[0])
    return "(" + ", ".join(_delay(value) for value in values) + ")"


def specify_lines(library, cell, source):
    """One path delay for every arc of the cell, from its tables at SLEW and LOAD, and one
    $setuphold for every edge of a constrained input, at SLEW on both of its indexes."""
    lines, checks, falling, widths, slowest = [], {}, {}, [], {}
    for pin in _cell(library, cell.name, source).named("pin"):
        output = pin.arguments[0] if pin.arguments else ""
        for timing in pin.named("timing"):
            related = timing.attributes.get("related_pin")
            if related is None:
                raise LibertyError(f"{source}: {cell.name}/{output}: a timing group has no related_pin")
            tables = {table.kind: table for table in timing.groups}
            kind = timing.attributes.get("timing_type", "combinational")
            if kind in CHECKS:
                where = f"{source}: {cell.name} {kind} of {output} against {related}"
                for edge in ("rise", "fall"):
                    if f"{edge}_constraint" not in tables:
                        raise LibertyError(f"{where}: no {edge}_constraint")
                    value = table_value(tables[f"{edge}_constraint"], SLEW, SLEW, where)
                    checks.setdefault((related, output, edge), {})[CHECKS[kind]] = value
                continue
            if kind in FALLING_CHECKS:
                where = f"{source}: {cell.name} {kind} of {output} against {related}"
                found = [edge for edge in ("rise", "fall") if f"{edge}_constraint" in tables]
                if not found:
                    raise LibertyError(f"{where}: no rise_constraint or fall_constraint")
                for edge in found:
                    value = table_value(tables[f"{edge}_constraint"], SLEW, SLEW, where)
                    falling.setdefault((related, output, edge), {})[FALLING_CHECKS[kind]] = value
                continue
            if kind == "min_pulse_width":
                where = f"{source}: {cell.name} pulse width of {output}"
                found = [edge for edge in ("rise", "fall") if f"{edge}_constraint" in tables]
                if not found or related != output:
                    raise LibertyError(f"{where}: needs a rise_constraint or fall_constraint related to the pin itself")
                for edge in found:
                    widths.append(f"$width({EDGES[edge]} {output}, {_delay(row_value(tables[f'{edge}_constraint'], SLEW, where))});")
                continue
            if kind != "combinational":
                raise LibertyError(f"{source}: {cell.name} {related} to {output}: timing_type {kind} is not read")
            rise = tables.get("cell_rise")
            fall = tables.get("cell_fall")
            if rise is None:
                raise LibertyError(f"{source}: {cell.name} {related} to {output}: no cell_rise")
            where = f"{source}: {cell.name} {related} to {output}"
            condition = timing.attributes.get("when")
            prefix = f"if ({_condition(condition, where)}) " if condition else ""
            values = [table_value(rise, SLEW, LOAD, where)]
            if fall is not None:
                values.append(table_value(fall, SLEW, LOAD, where))
            lines.append(f"{prefix}({related} => {output}) = {_delays(values)};")
            if condition:
                worst = slowest.setdefault((related, output), values)
                if len(worst) != len(values):
                    raise LibertyError(f"{where}: conditional arcs with and without cell_fall")
                slowest[(related, output)] = [max(pair) for pair in zip(worst, values)]
    # a path whose condition is unknown, such as a stored x, takes the slowest of the conditions
    lines += [f"ifnone ({related} => {output}) = {_delays(values)};" for (related, output), values in slowest.items()]
    for (related, data, edge), values in checks.items():
        missing = sorted(set(CHECKS.values()) - set(values))
        if missing:
            raise LibertyError(f"{source}: {cell.name} {data} against {related}: no {' or '.join(missing)} table")
        data_edge = "posedge" if edge == "rise" else "negedge"
        lines.append(f"$setuphold(posedge {related}, {data_edge} {data}, "
                     f"{_delay(values['setup'])}, {_delay(values['hold'])});")
    lines += _falling_lines(falling, cell, source) + widths
    if not lines:
        raise LibertyError(f"{source}: cell {cell.name} has no timing")
    return lines


def _falling_lines(falling, cell, source):
    """$setup, $hold and $recrem against the falling clock; recovery and removal go in pairs."""
    lines = []
    for (related, data, edge), values in falling.items():
        event = f"{EDGES[edge]} {data}"
        if "setup" in values:
            lines.append(f"$setup({event}, negedge {related}, {_delay(values['setup'])});")
        if "hold" in values:
            lines.append(f"$hold(negedge {related}, {event}, {_delay(values['hold'])});")
        if ("recovery" in values) != ("removal" in values):
            missing = "removal" if "recovery" in values else "recovery"
            raise LibertyError(f"{source}: {cell.name} {data} against {related}: no {missing} table")
        if "recovery" in values:
            lines.append(f"$recrem({event}, negedge {related}, {_delay(values['recovery'])}, "
                         f"{_delay(values['removal'])});")
    return lines


def row_value(table, slew, source):
    """The entry of a one-index table at the point nearest to slew."""
    try:
        slews = numbers(table.complex["index_1"][0], source)
        rows = [numbers(row, source) for row in table.complex["values"]]
    except KeyError as error:
        raise LibertyError(f"{source}: {table.kind} has no {error.args[0]}") from None
    if "index_2" in table.complex or len(rows) != 1 or len(rows[0]) != len(slews):
        raise LibertyError(f"{source}: {table.kind} is not one row of {len(slews)}")
    return rows[0][min(range(len(slews)), key=lambda index: (abs(slews[index] - slew), index))]


def write(cells, liberty, out, name):
    liberty = Path(liberty)
    try:
        library = parse(liberty.read_text(), str(liberty))
    except FileNotFoundError:
        raise LibertyError(f"{liberty}: no such file; characterise the cells first") from None
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for cell_name in cells:
        cell = cell_definition.load(cell_name)
        source = f"cells/{cell_name}.toml and {name}"
        text = cell_definition.verilog(cell, source, specify_lines(library, cell, str(liberty)), GENERATOR)
        (out / f"{cell_name}.v").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="*", default=["TEL_INV", "TEL_AND2", "SR2TEL_X1", "TEL_DFFR"])
    parser.add_argument("--lib", default="build/lib/tel_typ_1p20V_25C.lib")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    try:
        write(args.cells, args.lib, args.out, Path(args.lib).name)
    except (LibertyError, cell_definition.DefinitionError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
