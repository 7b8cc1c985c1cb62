import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "rtl" / "spice.tcl"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOGIC = ROOT / "build" / "logic" / "calibration.spice"


def run(verilog, tmp_path, top, cells=CASES / "cells.spice"):
    assert shutil.which("yosys"), "yosys is not on the PATH"
    output = tmp_path / "out.spice"
    command = ["yosys", "-q", "-c", str(SCRIPT), "--", top, str(cells), str(verilog), str(output)]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, output


def run_text(text, tmp_path, cells=CASES / "cells.spice"):
    verilog = tmp_path / "in.v"
    verilog.write_text(text)
    top = re.search(r"module\s+(\w+)", text).group(1)
    return run(verilog, tmp_path, top, cells)


def body(text, top):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".SUBCKT {top} "))
    return lines[start:lines.index(f".ENDS {top}", start) + 1]


def instances(text, top):
    return sorted(re.sub(r"^X\d+ ", "", line) for line in body(text, top)[1:-1])


# known answer

def test_simple_netlist(tmp_path):
    result, output = run(CASES / "simple.v", tmp_path, "simple")
    assert result.returncode == 0, result.stderr
    lines = body(output.read_text(), "simple")
    assert lines[0] == ".SUBCKT simple a b y bus.1 bus.0 vddd gnd"
    assert instances(output.read_text(), "simple") == [
        "_0_ a b vddd gnd tiny_nand2",
        "bus.0 vddd gnd tiny_tiehi",
        "bus.1 y vddd gnd tiny_inv",
        "y _0_ vddd gnd tiny_inv",
    ]


def test_cells_included_not_copied(tmp_path):
    result, output = run(CASES / "simple.v", tmp_path, "simple")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert f".include {CASES / 'cells.spice'}" in text.splitlines()
    assert ".subckt" not in text.lower().replace(".subckt simple", "")
    assert text.index(".include") < text.index(".SUBCKT simple")


def test_continued_subckt_header(tmp_path):
    result, output = run_text("module m(a, b, y); input a, b; output y;\n"
                              "tiny_nand2 i (.B(b), .Y(y), .A(a));\nendmodule", tmp_path)
    assert result.returncode == 0, result.stderr
    assert instances(output.read_text(), "m") == ["y a b vddd gnd tiny_nand2"]


def test_port_order_follows_module(tmp_path):
    result, output = run_text(
        "module m(lpm, a, y, lp); input lpm, a, lp; output [1:0] y;\n"
        "tiny_nand2 i (.A(a), .B(lp), .Y(y[0]));\n"
        "tiny_nand2 j (.A(a), .B(lpm), .Y(y[1]));\nendmodule", tmp_path)
    assert result.returncode == 0, result.stderr
    assert body(output.read_text(), "m")[0] == ".SUBCKT m lpm a y.1 y.0 lp vddd gnd"


def test_aliases_merged(tmp_path):
    result, output = run_text(
        "module m(a, y); input a; output y; wire [1:0] w; wire n;\n"
        "assign w[1] = n;\n"
        "tiny_inv i (.A(a), .Y(n));\n"
        "tiny_inv j (.A(w[1]), .Y(y));\nendmodule", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = instances(output.read_text(), "m")
    assert lines == ["n a vddd gnd tiny_inv", "y n vddd gnd tiny_inv"]


def test_bus_select_and_concatenation(tmp_path):
    result, output = run_text(
        "module m(a, y); input [3:0] a; output [1:0] y; wire [1:0] w;\n"
        "assign w = {a[0], a[3]};\n"
        "tiny_nand2 i (.A(w[1]), .B(a[2]), .Y(y[1]));\n"
        "tiny_inv j (.A(w[0]), .Y(y[0]));\nendmodule", tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert body(text, "m")[0] == ".SUBCKT m a.3 a.2 a.1 a.0 y.1 y.0 vddd gnd"
    assert instances(text, "m") == ["y.0 a.3 vddd gnd tiny_inv", "y.1 a.0 a.2 vddd gnd tiny_nand2"]


# failures

@pytest.mark.parametrize("case, top, message", [
    ("garbled.v", "garbled", "syntax error"),
    ("missing_cell.v", "missing", "Module `\\tiny_buf' referenced in module `\\missing' in cell `\\_0_' "
                                  "is not part of the design"),
    ("unconnected_pin.v", "unconnected", "pin 'B' of '_0_' is unconnected"),
    ("missing_pin.v", "missing_pin", "pin 'B' of '_0_' is unconnected"),
    ("unknown_pin.v", "unknown_pin", "Module `tiny_inv' referenced in module `unknown_pin' in cell `_0_' "
                                     "does not have a port named 'Z'"),
    ("constant.v", "constant", "pin 'B' of '_0_' is tied to constant 1'1"),
])
def test_rejected(case, top, message, tmp_path):
    result, output = run(CASES / case, tmp_path, top)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_wrong_top(tmp_path):
    result, _ = run(CASES / "simple.v", tmp_path, "calibration")
    assert result.returncode != 0
    assert "Module `calibration' not found" in result.stderr


def test_wrong_library(tmp_path):
    result, _ = run(CASES / "simple.v", tmp_path, "simple", cells=tmp_path / "nokit.spice")
    assert result.returncode != 0
    assert "nokit.spice" in result.stderr


def test_failure_keeps_old_output(tmp_path):
    output = tmp_path / "out.spice"
    output.write_text("previous\n")
    result, _ = run(CASES / "missing_cell.v", tmp_path, "missing")
    assert result.returncode != 0
    assert output.read_text() == "previous\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out.spice"]


@pytest.mark.parametrize("text, message", [
    ("module m(y); output y; assign y = 1'b0; endmodule", "constant 1'0 drives y"),
    ("module m(a, y); input a; output y; assign y = a; endmodule", "ports y and a are joined"),
    ("module m(a, y); input a; output y; wire \\n[1] , n_1_; tiny_inv i (.A(a), .Y(\\n[1] ));\n"
     "tiny_inv j (.A(\\n[1] ), .Y(n_1_)); tiny_inv k (.A(n_1_), .Y(y)); endmodule",
     "both map to node 'n_1_'"),
    ("module m(a, y); input a; output y; wire A; tiny_inv i (.A(a), .Y(A));\n"
     "tiny_inv j (.A(A), .Y(y)); endmodule", "both map to node 'a'"),
    ("module m(a, gnd); input a; output gnd; tiny_inv i (.A(a), .Y(gnd)); endmodule",
     "net 'gnd' and supply gnd both map to node 'gnd'"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(a), .Y(y), .VDD(a)); endmodule",
     "supply pin VDD of 'i' is connected in the netlist"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(b), .Y(y)); endmodule",
     "Identifier `\\b' is implicitly declared"),
    ("module m(a, b, y); input a, b; output y; assign y = a & b; endmodule",
     "cell '$and' of '$and$"),
    ("module m(a, y); input a; output y; tiny_inv i (a, y); endmodule", "'i' connects its pins by position"),
    ("module m(a, y); input [1:0] a; output y; tiny_inv i (.A(a), .Y(y)); endmodule",
     "Resizing cell port m.i.A from 2 bits to 1 bits"),
    ("module m(a, y); input a; output y; sub s (.a(a), .y(y)); endmodule\n"
     "module sub(a, y); input a; output y; tiny_inv i (.A(a), .Y(y)); endmodule",
     "selection is not empty"),
    ("module m(a, y); input a; output y; tiny_tiehi t (.L_HI()); tiny_inv i (.A(a), .Y(y)); endmodule",
     "pin 'L_HI' of 't' is unconnected"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(a), .Y(y)) endmodule", "syntax error"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(a), .Y(y)); ", "syntax error"),
    ("module m(a, y); input a; output y; tiny_inv i (.A(a) @ .Y(y)); endmodule", "syntax error"),
])
def test_rejected_text(text, message, tmp_path):
    result, output = run_text(text, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


# kit library

def test_kit_cells(tmp_path):
    assert KIT_CELLS.exists(), f"standard-cell netlist of the PDK not found: {KIT_CELLS}"
    result, output = run_text(
        "module m(clk, pd, d, q, hi, lo); input clk, pd, d; output q, hi, lo; wire gclk;\n"
        "sg13g2_lgcp_1 g (.GCLK(gclk), .CLK(clk), .GATE(pd));\n"
        "sg13g2_dfrbpq_1 f (.RESET_B(pd), .D(d), .CLK(gclk), .Q(q));\n"
        "sg13g2_tiehi h (.L_HI(hi));\nsg13g2_tielo l (.L_LO(lo));\nendmodule", tmp_path, cells=KIT_CELLS)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert body(text, "m")[0] == ".SUBCKT m clk pd d q hi lo vddd gnd"
    assert instances(text, "m") == [
        "gclk clk pd vddd gnd sg13g2_lgcp_1",
        "hi vddd gnd sg13g2_tiehi",
        "lo vddd gnd sg13g2_tielo",
        "q gclk d pd vddd gnd sg13g2_dfrbpq_1",
    ]


def test_logic_matches_menvar():
    # built by make netlist, which make test runs first
    assert LOGIC.exists(), f"{LOGIC} not found; make netlist writes it"
    header = next(line for line in LOGIC.read_text().splitlines() if line.startswith(".SUBCKT calibration "))
    instance = next(line for line in (ROOT / "cells" / "menvar.spice").read_text().splitlines()
                    if line.startswith("xlogic "))
    ports = [port.replace(".", "") for port in header.split()[2:]]
    assert ports[-2:] == ["vddd", "gnd"]
    assert ports == instance.split()[1:-1]
    for cell in ("sg13g2_lgcp_1", "sg13g2_tiehi"):
        assert f" {cell}\n" in LOGIC.read_text()
