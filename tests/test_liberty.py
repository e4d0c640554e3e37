# Liberty reader tests

import os
import re
import time
from pathlib import Path

import pytest

from advota import liberty

CASES = Path(__file__).resolve().parent / "cases" / "case_cells.lib"
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
READ_LIMIT = 10.0

SMALL = """/* small library */
library (small) {
  time_unit : "1ns";
  lu_table_template (DELAY_2x3) {
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02, 0.03");
  }
  cell (small_buf) {
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (DELAY_2x3) {
          values ("1, 2, 3", \\
                  "4, 5, 6");
        }
      }
    }
    pin (A) { direction : input; }
  }
}
"""

# Each garbled file with the line the reader must name
GARBLED = {
    "extra_brace": ("library (x) {\n  a : 1;\n}\n}\n", 4, "'}' closes no group"),
    "early_close": ("library (x) {\n  cell (c) {\n    area : 1;\n  }\n  }\n  cell (d) {\n  }\n}\n", 6,
                    "cell group outside the library group"),
    "two_libraries": ("library (x) {\n}\nlibrary (y) {\n}\n", 3, "a second library group"),
    "empty": ("/* nothing */\n", None, "no library group"),
    "unclosed_library": ("library (x) {\n  cell (c) {\n    area : 1;\n  }\n", 1, "library (x) is never closed"),
    "unclosed_cell": ("library (x) {\n  cell (c) {\n    area : 1;\n  cell (d) {\n    area : 2;\n  }\n}\n", 4,
                      "cell group inside cell (c), which was opened at line 2"),
    "unclosed_pin": ("library (x) {\n  cell (c) {\n    pin (A) {\n      direction : input;\n"
                     "    pin (Y) {\n      direction : output;\n    }\n  }\n}\n", 5, "pin group inside pin (A)"),
    "attribute_semicolon": ("library (x) {\n  a : 1;\n  b : 2\n  c : 3;\n}\n", 3, "missing ';' after attribute b"),
    "complex_semicolon": ("library (x) {\n  index_1 (\"1, 2\")\n  a : 1;\n}\n", 2, "missing ';' after index_1"),
    "string": ("library (x) {\n  a : \"one;\n  b : 2;\n}\n", 2, "unterminated string"),
    "comment": ("library (x) {\n  a : 1;\n/* left open\n}\n", 3, "unterminated comment"),
    "no_value": ("library (x) {\n  a : ;\n}\n", 2, "attribute a has no value"),
}


@pytest.fixture(scope="module")
def kit_path():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty cannot be read"
    path = Path(root) / KIT_LIBERTY
    assert path.is_file(), f"{path} is missing"
    return path


@pytest.fixture(scope="module")
def kit(kit_path):
    start = time.perf_counter()
    library = liberty.read(kit_path)
    seconds = time.perf_counter() - start
    print(f"read {kit_path.name} in {seconds:.2f} s")
    assert seconds < READ_LIMIT
    return library


def test_kit_library_and_cells(kit, kit_path):
    text = kit_path.read_text()

    # Compare the name and cell count with the text
    name = re.search(r"^library \((\w+)\)", text, re.MULTILINE).group(1)
    count = len(re.findall(r"^\s*cell \(", text, re.MULTILINE))
    found = liberty.cells(kit)
    print(f"{kit.name}: {len(found)} cells, {count} in the text")
    assert kit.kind == "library" and kit.name == name
    assert len(found) == count
    assert kit.get("time_unit") == "1ns"
    assert kit.values("capacitive_load_unit") == ["1", "pf"]


def test_inverter_cell_rise_matches_text(kit, kit_path):
    text = kit_path.read_text()
    arc = liberty.timing_groups(liberty.cell(kit, "sg13g2_inv_1").subgroup("pin", "Y"))[0]
    index_1, index_2, rows = liberty.table(arc.subgroup("cell_rise"))

    # Take row 3 of the first cell_rise table after the cell in the raw text
    start = text.index("cell (sg13g2_inv_1)")
    values = text.index("values (", text.index("cell_rise (", start))
    row_texts = re.findall(r'"([^"]*)"', text[values:text.index(");", values)])
    expected = float(row_texts[3].split(",")[3])
    print(f"sg13g2_inv_1 cell_rise [3][3]: read {rows[3][3]}, text {expected}")
    assert arc.get("related_pin") == "A" and arc.get("timing_sense") == "negative_unate"
    assert len(index_1) == len(index_2) == len(rows) == 7
    assert all(len(row) == 7 for row in rows)
    assert index_1[3] == 0.3294 and index_2[3] == 0.0648
    assert rows[3][3] == expected == 0.363301


def test_kit_conditions_and_continued_string(kit):
    mux = liberty.pins(liberty.cell(kit, "sg13g2_mux2_1"))
    conditions = [arc.get("when") for arc in liberty.timing_groups(mux[0])]
    print(f"sg13g2_mux2_1 conditions: {conditions}")
    assert [pin.name for pin in mux] == ["X", "A0", "A1", "S"]
    assert conditions == [None, None, "(!A0 * A1)", None, "(A0 * !A1)"]

    # Join the statetable lines that end in a backslash
    table = liberty.cell(kit, "sg13g2_lgcp_1").subgroup("statetable").get("table")
    assert "\\" not in table and "\n" not in table
    assert re.sub(r"\s+", " ", table) == "L L : - : L , L H : - : H , H - : - : N "


def test_small_library():
    library = liberty.parse(SMALL, "small.lib")
    cell = liberty.cell(library, "small_buf")

    # Take the indices from the template
    index_1, index_2, rows = liberty.table(liberty.timing_groups(cell.subgroup("pin", "Y"))[0].subgroup("cell_rise"))
    assert (index_1, index_2, rows) == ([0.1, 0.2], [0.01, 0.02, 0.03], [[1, 2, 3], [4, 5, 6]])
    assert [pin.get("direction") for pin in liberty.pins(cell)] == ["output", "input"]
    assert cell.subgroup("pin", "Y").line == 9


def test_case_library():
    library = liberty.read(CASES)
    cell = liberty.cell(library, "case_xor2")
    arcs = liberty.timing_groups(cell.subgroup("pin", "Y"))
    print(f"{CASES.name}: {[item.name for item in liberty.cells(library)]}, {len(arcs)} arcs on Y")
    assert [arc.get("when") for arc in arcs] == ["!B", None, "B", "!A", None, "A"]
    assert len(cell.subgroups("leakage_power")) == 4
    assert liberty.pins(liberty.cell(library, "case_tap")) == []
    assert liberty.table(arcs[0].subgroup("cell_fall"))[2][3][3] == 0.1533


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_names_line(tmp_path, case):
    text, line, message = GARBLED[case]
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError) as caught:
        liberty.read(path)
    print(f"{case}: {caught.value}")
    assert str(caught.value).startswith(f"{path}:{line}: " if line else f"{path}: ")
    assert message in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "nosuch.lib"
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{path}: Liberty file not found")):
        liberty.read(path)


def test_missing_cell():
    library = liberty.parse(SMALL, "small.lib")
    with pytest.raises(liberty.LibertyError, match="small.lib: cell small_inv not found"):
        liberty.cell(library, "small_inv")


@pytest.mark.parametrize("values, message", [
    ('"1, 2, 3", "4, 5"', "row 2 of the values of cell_rise has 2 entries where its indices need 3"),
    ('"1, 2, 3", "4, five, 6"', "not a number in"),
    ('"1, 2, 3"', "values of cell_rise have 1 rows where its indices need 2"),
])
def test_garbled_table_names_line(values, message):
    text = SMALL.replace('values ("1, 2, 3", \\\n                  "4, 5, 6");', f"values ({values});")
    assert text != SMALL
    cell = liberty.cell(liberty.parse(text, "small.lib"), "small_buf")
    group = liberty.timing_groups(cell.subgroup("pin", "Y"))[0].subgroup("cell_rise")
    with pytest.raises(liberty.LibertyError, match=f"small.lib:15: .*{message}"):
        liberty.table(group)


@pytest.mark.parametrize("text, tree", [
    ("!(A)", ("not", ("name", "A"))),
    ("(!S*A0)+(S*A1)", ("or", [("and", [("not", ("name", "S")), ("name", "A0")]),
                               ("and", [("name", "S"), ("name", "A1")])])),
    ("A^B*C", ("and", [("xor", [("name", "A"), ("name", "B")]), ("name", "C")])),
    ("A B' | C&D", ("or", [("and", [("name", "A"), ("not", ("name", "B"))]),
                           ("and", [("name", "C"), ("name", "D")])])),
    ("1", ("const", 1)),
])
def test_expression(text, tree):
    assert liberty.parse_expression(text) == tree


@pytest.mark.parametrize("text", ["(A*B", "A+", "A ? B", "", "A)"])
def test_bad_expression(text):
    with pytest.raises(liberty.ExpressionError):
        liberty.parse_expression(text)
