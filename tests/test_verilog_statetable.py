# Verilog view of a cell with a statetable

import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
DELAY = """        cell_{edge} (scalar) {{
          values ("{value}");
        }}"""
CELL = """/* Test input written for tests/test_verilog_statetable.py; the cell and its numbers are made up. */
library (advota_case_state) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (case_celem) {{
    area : 7.68;
    statetable ("A B", "IQ") {{
      table : "{table}";
    }}
    pin (Y) {{
      direction : "output";
      state_function : "IQ";
      internal_node : "IQ";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
{rise}
{fall}
      }}
    }}
    pin (A) {{
      direction : "input";
      capacitance : 0.004;
    }}
    pin (B) {{
      direction : "input";
      capacitance : 0.004;
    }}
  }}
}}
"""
TABLE = "L L : - : H, H H : - : L, L H : - : N, H L : - : N"


def write_case(folder, table=TABLE):
    path = Path(folder) / "case_state.lib"
    path.write_text(CELL.format(table=table, rise=DELAY.format(edge="rise", value="0.2"),
                                fall=DELAY.format(edge="fall", value="0.1")))
    return path


def view(folder, lib):
    return subprocess.run([sys.executable, "-m", "advota.views.verilog", "--lib", str(lib), "--out", str(folder),
                           "case_celem"], cwd=REPOSITORY, capture_output=True, text=True)


def test_statetable_holds_and_follows(tmp_path):
    result = view(tmp_path / "out", write_case(tmp_path))
    assert result.returncode == 0, result.stderr
    model = (tmp_path / "out" / "case_celem.v").read_text()
    print(model)
    bench = tmp_path / "bench.v"
    bench.write_text("""
module bench;
  reg a, b;
  wire y;
  case_celem dut (.A(a), .B(b), .Y(y));
  initial begin
    a = 0; b = 0; #1 $display("00 %b", y);
    b = 1; #1 $display("01 %b", y);
    a = 1; #1 $display("11 %b", y);
    b = 0; #1 $display("10 %b", y);
    a = 0; #1 $display("00 %b", y);
  end
endmodule
""")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), str(bench),
                               str(tmp_path / "out" / "case_celem.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True)
    print(run.stdout)
    assert run.stdout.split("\n")[:5] == ["00 1", "01 1", "11 0", "10 0", "00 1"]


@pytest.mark.parametrize("table", ["L L : H", "L X : - : H", "L L : - : Q"])
def test_garbled_statetable_fails(tmp_path, table):
    result = view(tmp_path / "out", write_case(tmp_path, table))
    assert result.returncode != 0
    assert "statetable" in result.stderr and "case_celem" in result.stderr
    assert not (tmp_path / "out" / "case_celem.v").exists()
