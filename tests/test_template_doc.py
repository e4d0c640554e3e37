# Template table tests

import re
from pathlib import Path

import pytest

from advota import template

DOC = Path(__file__).resolve().parent.parent / "doc" / "template.md"
HEADER = ("item", "value", "constant")
UNITS = ("um", "sites")
TOLERANCE = 1e-6

NUMBER = re.compile(r"^(-?\d+(?:\.\d+)?)(?: (\w+))?$")
SPAN = re.compile(r"^(\d+) to (\d+)$")
TEXT = re.compile(r"^`([^`]+)`$")
NAME = re.compile(r"^`([A-Z][A-Z0-9_]*)`$")


class TableError(Exception):
    pass


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_table(path):
    """Rows (line, item, value, constant) of the item/value/constant table of a document."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # Find the header and its rule
    starts = [number for number, line in enumerate(lines) if line.startswith("|") and tuple(cells(line)) == HEADER]
    if len(starts) != 1:
        raise TableError(f"{path}: expected one table headed | item | value | constant |, found {len(starts)}")
    start = starts[0]
    if start + 1 >= len(lines) or not re.fullmatch(r"\|(\s*:?-{3,}:?\s*\|){3}", lines[start + 1].strip()):
        raise TableError(f"{path}:{start + 2}: the header is not followed by a rule line")

    # Collect the rows up to the first line outside the table
    rows = []
    for number in range(start + 2, len(lines)):
        line = lines[number]
        if not line.startswith("|"):
            break
        fields = cells(line)
        if len(fields) != 3 or not all(fields):
            raise TableError(f"{path}:{number + 1}: expected three filled cells, found {line!r}")
        rows.append((number + 1, *fields))
    if not rows:
        raise TableError(f"{path}: the table has no rows")
    return rows


def parse_value(text):
    """The value of a cell: a number with an optional unit, a span 'A to B' or a name in backticks."""
    match = NUMBER.match(text)
    if match:
        if match.group(2) is not None and match.group(2) not in UNITS:
            raise TableError(f"unknown unit {match.group(2)!r} in {text!r}")
        return float(match.group(1))
    match = SPAN.match(text)
    if match:
        return tuple(range(int(match.group(1)), int(match.group(2)) + 1))
    match = TEXT.match(text)
    if match:
        return match.group(1)
    raise TableError(f"cannot read the value {text!r}")


def same(written, actual):
    if isinstance(actual, bool):
        return False
    if isinstance(actual, (int, float)):
        return isinstance(written, float) and abs(written - actual) <= TOLERANCE
    if isinstance(actual, tuple):
        return written == actual
    return isinstance(written, str) and written == actual


def compare(rows):
    """Misses of the table against advota.template, one line each."""
    misses = []
    for line, item, value, constant in rows:
        match = NAME.match(constant)
        if not match:
            raise TableError(f"line {line}: cannot read the constant {constant!r}")
        name = match.group(1)
        if not hasattr(template, name):
            raise TableError(f"line {line}: advota.template has no constant {name}")
        try:
            written = parse_value(value)
        except TableError as error:
            raise TableError(f"line {line}: {error}") from None
        actual = getattr(template, name)
        if not same(written, actual):
            misses.append(f"line {line}: {item} is {value} in the table, {name} = {actual!r} in advota.template")
    return misses


def numeric_constants():
    return sorted(name for name, value in vars(template).items()
                  if name.isupper() and isinstance(value, (int, float)) and not isinstance(value, bool))


def missing_constants(rows):
    named = {NAME.match(constant).group(1) for _, _, _, constant in rows if NAME.match(constant)}
    return [name for name in numeric_constants() if name not in named]


def doctor(tmp_path, old, new):
    text = DOC.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {DOC.name} exactly once"
    copy = tmp_path / "template.md"
    copy.write_text(text.replace(old, new))
    return copy


def test_values_match_template():
    rows = read_table(DOC)
    print(f"{DOC.name}: {len(rows)} rows")
    misses = compare(rows)
    for miss in misses:
        print(miss)
    assert not misses


def test_every_numeric_constant_listed():
    rows = read_table(DOC)
    missing = missing_constants(rows)
    print(f"{len(numeric_constants())} numeric constants, missing from the table: {missing or 'none'}")
    assert not missing


def test_value_one_grid_step_off_fails(tmp_path):
    copy = doctor(tmp_path, "| row height | 3.78 um |", "| row height | 3.785 um |")
    misses = compare(read_table(copy))
    print("\n".join(misses))
    assert len(misses) == 1 and "ROW_HEIGHT" in misses[0]


def test_count_one_off_fails(tmp_path):
    copy = doctor(tmp_path, "| tap pitch | 48 sites |", "| tap pitch | 49 sites |")
    misses = compare(read_table(copy))
    print("\n".join(misses))
    assert len(misses) == 1 and "TAP_PITCH_SITES" in misses[0]


def test_value_within_tolerance_passes(tmp_path):
    copy = doctor(tmp_path, "| row height | 3.78 um |", "| row height | 3.780000 um |")
    assert not compare(read_table(copy))


def test_name_differs_fails(tmp_path):
    copy = doctor(tmp_path, "| `Metal2` | `PIN_LAYER` |", "| `Metal3` | `PIN_LAYER` |")
    misses = compare(read_table(copy))
    print("\n".join(misses))
    assert len(misses) == 1 and "PIN_LAYER" in misses[0]


def test_dropped_row_fails(tmp_path):
    copy = doctor(tmp_path, "| rail width | 0.44 um | `RAIL_WIDTH` |\n", "")
    missing = missing_constants(read_table(copy))
    print(f"missing: {missing}")
    assert missing == ["RAIL_WIDTH"]


def test_missing_doc_fails(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        read_table(tmp_path / "template.md")


def test_missing_table_fails(tmp_path):
    copy = doctor(tmp_path, "| item | value | constant |", "| item | size | constant |")
    with pytest.raises(TableError, match="expected one table"):
        read_table(copy)


@pytest.mark.parametrize("old, new, message", [
    ("| 3.78 um | `ROW_HEIGHT` |", "| about 3.78 um | `ROW_HEIGHT` |", "cannot read the value"),
    ("| 3.78 um | `ROW_HEIGHT` |", "| 3.78 mm | `ROW_HEIGHT` |", "unknown unit"),
    ("| 3.78 um | `ROW_HEIGHT` |", "| 3.78 um | ROW_HEIGHT |", "cannot read the constant"),
    ("| 3.78 um | `ROW_HEIGHT` |", "| 3.78 um | `ROW_HIGHT` |", "has no constant ROW_HIGHT"),
    ("| 3.78 um | `ROW_HEIGHT` |", "| 3.78 um |", "three filled cells"),
    ("| 3.78 um | `ROW_HEIGHT` |", "|  | `ROW_HEIGHT` |", "three filled cells"),
])
def test_garbled_row_fails(tmp_path, old, new, message):
    copy = doctor(tmp_path, old, new)
    with pytest.raises(TableError, match=message):
        compare(read_table(copy))
