// jamrel_ctrl's gate netlist behind one input and one output vector, for d_cosim
`timescale 1ns / 1ps

module jamrel_ctrl_cosim (
    input  wire [3:0] in,
    output wire [4:0] out
);

    jamrel_ctrl ctrl (
        .clk(in[3]),
        .rst(in[2]),
        .bitclk(in[1]),
        .cmp(in[0]),
        .dump(out[4]),
        .flush(out[3]),
        .gear(out[2]),
        .dout(out[1]),
        .valid(out[0])
    );

endmodule
