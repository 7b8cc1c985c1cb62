import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "rtl" / "spice_netlist.py"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

specification = importlib.util.spec_from_file_location("spice_netlist", SCRIPT)
spice_netlist = importlib.util.module_from_spec(specification)
specification.loader.exec_module(spice_netlist)


def run(verilog, tmp_path, top=None):
    output = tmp_path / "out.spice"
    command = [sys.executable, str(SCRIPT), "--cells", str(CASES / "cells.spice"), str(verilog), str(output)]
    if top:
        command += ["--top", top]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, output


def convert_text(text):
    cells = spice_netlist.read_cells(CASES / "cells.spice")
    return spice_netlist.convert(text, cells, None)[0]


def body(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt simple"))
    return lines[start:lines.index(".ends", start) + 1]


# known answer

def test_simple_netlist(tmp_path):
    result, output = run(CASES / "simple.v", tmp_path, top="simple")
    assert result.returncode == 0, result.stderr
    assert body(output.read_text()) == [
        ".subckt simple a b y bus1 bus0 vddd gnd",
        "X_1_ _0_ a b vddd gnd tiny_nand2",
        "X_2_ y _0_ vddd gnd tiny_inv",
        "X_3_ bus1 y vddd gnd tiny_inv",
        "X_4_ bus0 vddd gnd tiny_tiehi",
        ".ends",
    ]
    assert "4 instances" in result.stdout


def test_cell_definitions_copied(tmp_path):
    result, output = run(CASES / "simple.v", tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    for cell in ("tiny_inv", "tiny_nand2", "tiny_tiehi"):
        assert text.count(f".subckt {cell} ") == 1
    assert "tiny_unused" not in text
    assert ".subckt tiny_nand2 Y A B\n+ VDD VSS\n" in text
    assert text.index(".subckt tiny_inv") < text.index(".subckt simple")


def test_continued_subckt_header():
    cells = spice_netlist.read_cells(CASES / "cells.spice")
    assert cells["tiny_nand2"][0] == ["Y", "A", "B", "VDD", "VSS"]


# failures

@pytest.mark.parametrize("case, message", [
    ("garbled.v", "expected ')'"),
    ("missing_cell.v", "cell 'tiny_buf' of '_0_' is not in the cell library"),
    ("unconnected_pin.v", "pin 'B' of '_0_' is unconnected"),
    ("missing_pin.v", "pin 'B' of '_0_' is unconnected"),
    ("unknown_pin.v", "'tiny_inv' has no pin 'Z'"),
    ("constant.v", "tied to constant 1'b1"),
])
def test_rejected(case, message, tmp_path):
    result, output = run(CASES / case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_wrong_top(tmp_path):
    result, _ = run(CASES / "simple.v", tmp_path, top="calibration")
    assert result.returncode != 0
    assert "expected 'calibration'" in result.stderr


def test_failure_keeps_old_output(tmp_path):
    output = tmp_path / "out.spice"
    output.write_text("previous\n")
    result, _ = run(CASES / "missing_cell.v", tmp_path)
    assert result.returncode != 0
    assert output.read_text() == "previous\n"


@pytest.mark.parametrize("text, message", [
    ("module m(y); output y; assign y = 1'b0; endmodule", "constant 1'b0 drives y"),
    ("module m(a, y); input a; output y; assign y = a; endmodule", "are joined by assign statements"),
    ("module m(a, y); input a; output y; wire \\n.1 , n_1; tiny_inv i (.A(a), .Y(\\n.1 )); "
     "tiny_inv j (.A(\\n.1 ), .Y(n_1)); tiny_inv k (.A(n_1), .Y(y)); endmodule",
     "both map to node 'n_1'"),
    ("module m(a, y); input a; output y; wire A; tiny_inv i (.A(a), .Y(A)); "
     "tiny_inv j (.A(A), .Y(y)); endmodule", "both map to node"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(a), .Y(y), .VDD(a)); endmodule",
     "supply pin VDD"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(b), .Y(y)); endmodule", "unknown net 'b'"),
    ("module m(a, y); input a; output y; reg r; endmodule", "'reg' is not a gate-level construct"),
    ("module m(a, y); input a; output y; tiny_inv i (a, y); endmodule", "connect pins by name"),
    ("module m(a, y); input [1:0] a; output y; tiny_inv i (.A(a), .Y(y)); endmodule",
     "connected to 2 bits"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(a), .Y(y)); endmodule\nmodule n; endmodule",
     "expected one flat module, found 2"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(a), .Y(y)) endmodule", "expected ';'"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(a), .Y(y)); ", "unexpected end"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(a) @ .Y(y)); endmodule", "cannot parse"),
])
def test_rejected_text(text, message):
    with pytest.raises(spice_netlist.NetlistError) as error:
        convert_text(text)
    assert message in str(error.value)


def test_bus_select_and_concatenation():
    text = convert_text(
        "module m(a, y); input [3:0] a; output [1:0] y; wire [1:0] w;\n"
        "assign w = {a[0], a[3]};\n"
        "tiny_nand2 i (.A(w[1]), .B(a[2]), .Y(y[1]));\n"
        "tiny_inv j (.A(w[0]), .Y(y[0]));\nendmodule")
    assert ".subckt m a3 a2 a1 a0 y1 y0 vddd gnd" in text
    assert "Xi y1 a0 a2 vddd gnd tiny_nand2" in text
    assert "Xj y0 a3 vddd gnd tiny_inv" in text


# kit library

@pytest.mark.skipif(not KIT_CELLS.exists(), reason="standard-cell netlist of the PDK not installed")
def test_kit_port_order():
    cells = spice_netlist.read_cells(KIT_CELLS)
    assert cells["sg13g2_dfrbpq_1"][0] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_tiehi"][0] == ["L_HI", "VDD", "VSS"]
    text = spice_netlist.convert(
        "module m(clk, d, r, q); input clk, d, r; output q;\n"
        "sg13g2_dfrbpq_1 f (.RESET_B(r), .D(d), .CLK(clk), .Q(q));\nendmodule", cells, "m")[0]
    assert "Xf q clk d r vddd gnd sg13g2_dfrbpq_1" in text
