import json
import math
import tomllib
from pathlib import Path

import pytest

from tel import rules
from tel.rules import RuleError

GRID_STEP = 0.005


def compare_with_kit(table, kit_json):
    """Mismatches between a loaded rule table and the kit's DRC values, one string per rule."""
    kit_json = Path(kit_json)
    if not kit_json.is_file():
        return [f"{kit_json}: no such file"]
    kit = json.loads(kit_json.read_text())["drc_rules"]
    mismatches = []
    for name in table:
        key = name.replace(".", "_")
        if key not in kit:
            mismatches.append(f"{name}: no {key} in {kit_json}")
        elif not isinstance(kit[key], (int, float)) or not math.isclose(table[name], kit[key], abs_tol=1e-6):
            mismatches.append(f"{name}: {table[name]} in the table, {kit[key]!r} in {kit_json}")
    return mismatches


def read_table():
    with rules.RULES.open("rb") as handle:
        return tomllib.load(handle)


def write_table(path, table):
    # json strings and numbers are valid toml, so no toml writer is needed
    lines = [f"source = {json.dumps(table['source'])}"]
    for name, entry in table["rules"].items():
        lines += ["", f"[rules.{json.dumps(name)}]"]
        lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# the table against the kit

def test_table_matches_kit(kit_json):
    assert compare_with_kit(rules.load(), kit_json) == []


def test_rewritten_copy_matches_kit(tmp_path, kit_json):
    copy = write_table(tmp_path / "copy.toml", read_table())
    assert compare_with_kit(rules.load(copy), kit_json) == []


def test_missing_kit_json_is_a_mismatch(tmp_path):
    mismatches = compare_with_kit(rules.load(), tmp_path / "nokit" / "sg13g2_tech_default.json")
    assert len(mismatches) == 1 and "nokit" in mismatches[0]


@pytest.mark.parametrize("name", ["M1.bq", "Extra.a"], ids=["renamed", "added"])
def test_rule_unknown_to_kit_fails(tmp_path, kit_json, name):
    table = read_table()
    if name == "M1.bq":
        table["rules"][name] = table["rules"].pop("M1.b")
    else:
        table["rules"][name] = {"value": 0.18, "section": "5.16 Metal1", "what": "not a kit rule"}

    mismatches = compare_with_kit(rules.load(write_table(tmp_path / "rules.toml", table)), kit_json)
    assert [line for line in mismatches if line.startswith(f"{name}:")]


@pytest.mark.parametrize("step", [GRID_STEP, -GRID_STEP], ids=["up", "down"])
def test_value_one_grid_step_off_fails(tmp_path, kit_json, step):
    table = read_table()
    unnoticed = []
    for name, entry in table["rules"].items():
        original = entry["value"]
        entry["value"] = round(original + step, 6)
        path = write_table(tmp_path / f"{name}.toml", table)
        entry["value"] = original

        # M1.c is 0, so one step down is negative and the loader refuses it
        try:
            mismatches = compare_with_kit(rules.load(path), kit_json)
        except RuleError:
            continue
        if not [line for line in mismatches if line.startswith(f"{name}:")]:
            unnoticed.append(name)
    assert unnoticed == []


# garbled tables

def garble(table, name, change):
    entry = table["rules"][name]
    if change == "string value":
        entry["value"] = str(entry["value"])
    elif change == "missing value":
        del entry["value"]
    elif change == "missing section":
        del entry["section"]
    elif change == "negative value":
        entry["value"] = -entry["value"]


@pytest.mark.parametrize("change", ["string value", "missing value", "missing section", "negative value"])
def test_garbled_entry_raises(tmp_path, change):
    table = read_table()
    garble(table, "M1.b", change)
    path = write_table(tmp_path / "garbled.toml", table)

    with pytest.raises(RuleError) as error:
        rules.load(path)
    assert str(path) in str(error.value) and "M1.b" in str(error.value)


def test_bad_toml_raises(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(rules.RULES.read_text().replace('[rules."M1.b"]', '[rules."M1.b"', 1))

    # tomllib reports the line and column, not the table it was reading
    with pytest.raises(RuleError) as error:
        rules.load(path)
    line = next(number for number, text in enumerate(path.read_text().splitlines(), 1) if '"M1.b"' in text)
    assert str(path) in str(error.value) and f"line {line}" in str(error.value)


def test_missing_file_raises(tmp_path):
    path = tmp_path / "sg13g2_rules.toml"
    with pytest.raises(RuleError) as error:
        rules.load(path)
    assert str(path) in str(error.value)
