// ----------------------------------------------------------------------------
// rsd_cosim.sv   rsd_logic with one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ngspice's d_cosim maps the ports in order, so the bench's bridge order is
// {clk_dig, en, rdy, ch, t1[13:0], t2[6:0]} in and {code[5:0], code_ch, valid} out,
// most significant bit first.
module rsd_cosim (
    input  logic [24:0] din,
    output logic [7:0]  dout
);

    rsd_logic logic_core (
        .clk_dig (din[24]),
        .en      (din[23]),
        .rdy     (din[22]),
        .ch      (din[21]),
        .t1      (din[20:7]),
        .t2      (din[6:0]),
        .code    (dout[7:2]),
        .code_ch (dout[1]),
        .valid   (dout[0])
    );

endmodule
