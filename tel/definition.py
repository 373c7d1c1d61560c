import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"

DIRECTIONS = {"input", "output", "power", "ground"}

# pins that the model of each kind of storage reads
STORAGE = {"flip-flop": ("D", "D_N", "CLK", "RESET_B")}
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|()]))")


class DefinitionError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    about: str
    function: str | None = None


@dataclass(frozen=True)
class Definition:
    name: str
    summary: str
    pins: tuple
    path: Path
    storage: str | None = None

    @property
    def pin_names(self):
        return [pin.name for pin in self.pins]

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]

    @property
    def signals(self):
        return self.inputs + self.outputs

    @property
    def supplies(self):
        return [pin.name for pin in self.pins if pin.direction in ("power", "ground")]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise DefinitionError(f"{self.path}: no pin {name}")

    def evaluate(self, output, values):
        return evaluate(self.pin(output).function, values)


def parse(function):
    """Tokens of a function of AND, OR and parentheses; raises on anything else."""
    tokens = []
    position = 0
    text = function.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise DefinitionError(f"cannot read {text[position:]!r} in function {function!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    if not tokens:
        raise DefinitionError("empty function")
    _expression(tokens, 0, function)
    return tokens


def _expression(tokens, index, function):
    index = _term(tokens, index, function)
    while index < len(tokens) and tokens[index] in "&|":
        index = _term(tokens, index + 1, function)
    if index < len(tokens) and tokens[index] != ")":
        raise DefinitionError(f"unexpected {tokens[index]!r} in function {function!r}")
    return index


def _term(tokens, index, function):
    if index >= len(tokens):
        raise DefinitionError(f"function {function!r} ends early")
    token = tokens[index]
    if token == "(":
        index = _expression(tokens, index + 1, function)
        if index >= len(tokens) or tokens[index] != ")":
            raise DefinitionError(f"unbalanced parentheses in function {function!r}")
        return index + 1
    if token in "&|)":
        raise DefinitionError(f"unexpected {token!r} in function {function!r}")
    return index + 1


def names(function):
    return sorted({token for token in parse(function) if token not in "&|()"})


def evaluate(function, values):
    # python's and/or bind as & and | do in Verilog and Liberty
    tokens = parse(function)
    expression = " ".join({"&": "and", "|": "or"}.get(token, token) for token in tokens)
    missing = set(names(function)) - set(values)
    if missing:
        raise DefinitionError(f"no value for {sorted(missing)} in function {function!r}")
    return bool(eval(expression, {"__builtins__": {}}, {name: bool(values[name]) for name in names(function)}))


def load(name, folder=CELLS):
    path = Path(folder) / f"{name}.toml"
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise DefinitionError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DefinitionError(f"{path}: {error}") from None

    unknown = set(table) - {"name", "summary", "storage", "pin"}
    if unknown:
        raise DefinitionError(f"{path}: unknown keys {sorted(unknown)}")
    if table.get("name") != name:
        raise DefinitionError(f"{path}: name is {table.get('name')!r}, not {name!r}")
    summary = table.get("summary")
    if not isinstance(summary, str) or not summary.strip():
        raise DefinitionError(f"{path}: no summary")

    pins = []
    for entry in table.get("pin", []):
        if not isinstance(entry, dict):
            raise DefinitionError(f"{path}: a pin must be a table")
        unknown = set(entry) - {"name", "direction", "about", "function"}
        if unknown:
            raise DefinitionError(f"{path}: pin {entry.get('name')!r}: unknown keys {sorted(unknown)}")
        pin_name = entry.get("name")
        if not isinstance(pin_name, str) or not re.fullmatch(r"[A-Z][A-Z0-9_]*", pin_name):
            raise DefinitionError(f"{path}: bad pin name {pin_name!r}")
        direction = entry.get("direction")
        if direction not in DIRECTIONS:
            raise DefinitionError(f"{path}: pin {pin_name}: direction {direction!r} is none of {sorted(DIRECTIONS)}")
        about = entry.get("about")
        if not isinstance(about, str) or not about.strip():
            raise DefinitionError(f"{path}: pin {pin_name}: no about")
        function = entry.get("function")
        if (direction == "output") != (function is not None):
            raise DefinitionError(f"{path}: pin {pin_name}: an output, and only an output, has a function")
        pins.append(Pin(pin_name, direction, about, function))

    seen = [pin.name for pin in pins]
    doubles = sorted({pin for pin in seen if seen.count(pin) > 1})
    if doubles:
        raise DefinitionError(f"{path}: pins {doubles} listed twice")
    for kind in ("power", "ground"):
        if not any(pin.direction == kind for pin in pins):
            raise DefinitionError(f"{path}: no {kind} pin")
    inputs = {pin.name for pin in pins if pin.direction == "input"}
    for pin in pins:
        if pin.function is None:
            continue
        try:
            used = names(pin.function)
        except DefinitionError as error:
            raise DefinitionError(f"{path}: pin {pin.name}: {error}") from None
        strangers = set(used) - inputs
        if strangers:
            raise DefinitionError(f"{path}: pin {pin.name}: function uses {sorted(strangers)}, which are not inputs")

    storage = table.get("storage")
    if storage is not None:
        if not isinstance(storage, str) or storage not in STORAGE:
            raise DefinitionError(f"{path}: storage {storage!r} is none of {sorted(STORAGE)}")
        missing = [pin for pin in STORAGE[storage] if pin not in inputs]
        if missing:
            raise DefinitionError(f"{path}: a {storage} needs the inputs {missing}")
    return Definition(name, summary.strip(), tuple(pins), path, storage)


def defined(folder=CELLS):
    """Names of the cells that have a definition."""
    return sorted(path.stem for path in Path(folder).glob("*.toml"))


# the outputs settle to CLK whatever is stored, so the bit is kept in regs that a testbench reads by name
FLIP_FLOP = """\
  // arbiter, x when both rails rise at once
  reg decided = 1'b0;
  reg decision;
  always @(D or D_N or CLK)
    if (!CLK)
      decided = 1'b0;
    else if (CLK && !decided && (D || D_N)) begin
      decided = 1'b1;
      decision = D && D_N ? 1'bx : D;
    end

  // master, emptied at every CLK rise, so a high phase with no rail leaves x
  reg master;
  always @(posedge CLK)
    if (RESET_B && !decided)
      master = 1'bx;
  always @(decided or decision or RESET_B)
    if (!RESET_B)
      master = 1'b0;
    else if (decided)
      master = decision;

  // stored bit, taken while CLK is low
  reg stored;
  always @(master or CLK or RESET_B)
    if (!RESET_B)
      stored = 1'b0;
    else if (!CLK)
      stored = master;

  // the stored bit as the Liberty's internal node, which selects the path delays
  wire IQ = stored;"""

MODELS = {"flip-flop": FLIP_FLOP.splitlines()}


def verilog(definition, source, specify=None, generator="python -m tel.views"):
    lines = [
        f"// Generated by {generator} from {source}. Do not edit.",
        "`timescale 1ns / 1ps",
        "",
        f"module {definition.name} ({', '.join(definition.inputs + definition.outputs)});",
    ]
    lines += [f"  input {name};" for name in definition.inputs]
    lines += [f"  output {name};" for name in definition.outputs]
    lines.append("")
    lines += [f"  assign {pin.name} = {pin.function};" for pin in definition.pins if pin.function]
    if definition.storage:
        lines += [""] + MODELS[definition.storage]
    if specify:
        lines += ["", "  specify"] + [f"    {line}" for line in specify] + ["  endspecify"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def pin_table(definition, source):
    kinds = {"input": "input", "output": "output", "power": "supply", "ground": "supply"}
    lines = [
        f".. Generated by python -m tel.views from {source}. Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 15 12 33 40",
        "",
        "   * - Pin",
        "     - Direction",
        "     - Function (CLK high)",
        "     - Use",
    ]
    for pin in definition.pins:
        function = f"``{pin.function}``" if pin.function else ""
        lines += [
            f"   * - {pin.name}",
            f"     - {kinds[pin.direction]}",
            f"     - {function}",
            f"     - {pin.about}",
        ]
    return "\n".join(lines) + "\n"
