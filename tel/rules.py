import math
import tomllib
from pathlib import Path

TECH = Path(__file__).resolve().parent.parent / "tech"
RULES = TECH / "sg13g2_rules.toml"
TEMPLATE = TECH / "tel_template.toml"


class RuleError(Exception):
    pass


def _read(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise RuleError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None


class Rules:
    def __init__(self, path=RULES):
        self.path = Path(path)
        table = _read(self.path)
        entries = table.get("rules")
        if not isinstance(entries, dict) or not entries:
            raise RuleError(f"{self.path}: no [rules] table")
        self.values = {}
        self.sections = {}
        for name, entry in entries.items():
            if not isinstance(entry, dict):
                raise RuleError(f"{self.path}: {name}: expected a table with value and section")
            value = entry.get("value")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise RuleError(f"{self.path}: {name}: value must be a number of um, not {value!r}")
            section = entry.get("section")
            if not isinstance(section, str) or not section.strip():
                raise RuleError(f"{self.path}: {name}: no section")
            unknown = set(entry) - {"value", "section", "what"}
            if unknown:
                raise RuleError(f"{self.path}: {name}: unknown keys {sorted(unknown)}")
            self.values[name] = float(value)
            self.sections[name] = section
        self.grid = self["grid"]

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise RuleError(f"{self.path}: no rule {name}") from None

    def __iter__(self):
        return iter(self.values)

    def snap_up(self, value):
        return math.ceil(round(value / self.grid, 6)) * self.grid


class Template:
    def __init__(self, path=TEMPLATE):
        self.path = Path(path)
        self.table = _read(self.path)

    def __getitem__(self, dotted):
        node = self.table
        for part in dotted.split("."):
            if not isinstance(node, dict) or part not in node:
                raise RuleError(f"{self.path}: no entry {dotted}")
            node = node[part]
        return node

    def layer(self, name):
        value = self[f"layers.{name}"]
        if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) for v in value)):
            raise RuleError(f"{self.path}: layers.{name}: expected [layer, datatype]")
        return tuple(value)


def load(path=RULES):
    return Rules(path)


def template(path=TEMPLATE):
    return Template(path)
