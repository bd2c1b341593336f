#-------------------------------------------------------------------------------
# test_gates.py         gate-level Verilog to kit-cell SPICE
#-------------------------------------------------------------------------------
import pytest

from coamic.gates import NetlistError, convert, main

KIT = """\
* two kit cells
.subckt cell_inv Y A VDD VSS
.ends
.subckt cell_dff Q Q_N CLK D
+ RESET_B VDD VSS
.ends
.subckt cell_fill VDD VSS
.ends
"""

VERILOG = """\
// routed
module top (CLK, D, Q);
 input CLK;
 input [1:0] D;
 output Q;

 wire \\state[0] ;
 wire n1;

 (* keep *)
 cell_inv _1_ (.A(D[1]),
    .Y(n1));
 cell_dff \\state[0]$_DFF_  (.CLK(CLK),
    .D(n1),
    .Q(\\state[0] ),
    .Q_N(),
    .RESET_B(1'b1));
 cell_inv out (.A(\\state[0] ), .Y(Q));
 cell_fill FILLER_1 ();
endmodule
"""

PORTS = "VDD VSS CLK D0 D1 Q".split()


@pytest.fixture
def files(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    verilog = tmp_path / "top.v"
    verilog.write_text(VERILOG)
    return tmp_path, kit, verilog


def test_known_netlist(files):
    folder, kit, verilog = files
    output = folder / "top.spice"
    convert(verilog, kit, output, PORTS, drop=["cell_fill"])
    lines = output.read_text().splitlines()
    assert lines[1:] == [
        ".subckt top VDD VSS CLK D0 D1 Q",
        "X_1_ n1 D1 VDD VSS cell_inv",
        "Xstate_0___DFF_ state0 open_1 CLK n1 VDD VDD VSS cell_dff",
        "Xout Q state0 VDD VSS cell_inv",
        ".ends top",
    ]


def test_physical_cell_kept_when_in_kit(files):
    folder, kit, verilog = files
    output = folder / "top.spice"
    convert(verilog, kit, output, PORTS)
    assert "XFILLER_1 VDD VSS cell_fill" in output.read_text()


def test_cell_missing_from_kit_fails(files):
    folder, kit, verilog = files
    kit.write_text(KIT.replace("cell_dff", "cell_other"))
    with pytest.raises(NetlistError, match="cell_dff .* not in the kit"):
        convert(verilog, kit, folder / "top.spice", PORTS)


def test_unknown_pin_fails(files):
    folder, kit, verilog = files
    verilog.write_text(VERILOG.replace(".Q_N()", ".QB()"))
    with pytest.raises(NetlistError, match="no pin QB"):
        convert(verilog, kit, folder / "top.spice", PORTS)


def test_port_list_must_match_module(files):
    folder, kit, verilog = files
    with pytest.raises(NetlistError, match="does not match"):
        convert(verilog, kit, folder / "top.spice", ["VDD", "VSS", "CLK", "D0", "Q"])


def test_garbled_verilog_fails(files):
    folder, kit, verilog = files
    verilog.write_text(VERILOG.replace(".A(D[1]),", ".A(D[1]) +"))
    assert main([str(verilog), str(kit), str(folder / "top.spice"),
                 "--ports", " ".join(PORTS)]) == 1
