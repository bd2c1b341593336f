//------------------------------------------------------------------------------
// gain_ctl_cosim.sv    routed gain_ctl with one input and one output vector
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// ngspice's d_cosim maps its input and output lists onto the top module's
// ports, most significant bit first, so the pins are packed into one vector
// each in the order that the gain_ctl cell's bridges use.
module gain_ctl_cosim (
    input  logic [6:0] pins_in,     // CLK RST_N ZC PRE20 G2 G1 G0
    output logic [3:0] pins_out     // PRE20A GA2 GA1 GA0
);

    gain_ctl logic_core (
        .CLK    (pins_in[6]),
        .RST_N  (pins_in[5]),
        .ZC     (pins_in[4]),
        .PRE20  (pins_in[3]),
        .G      (pins_in[2:0]),
        .PRE20A (pins_out[3]),
        .GA     (pins_out[2:0])
    );

endmodule
