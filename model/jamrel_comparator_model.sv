`timescale 1ns/1ps
// jamrel_comparator_model: StrongARM decision at each bitclk rise, held in the SR latch

module jamrel_comparator_model #(
    parameter real OFFSET = 0.0   // V, input-referred
) (
    input  logic bitclk,
    input  logic pd,
    input  real  vin,
    output logic q
);

    logic decision = 1'b0;

    always @(posedge bitclk) if (!pd) decision <= (vin > OFFSET);

    // pd holds the latch's output low, and it keeps that 0 until the next decision
    always @(posedge pd) decision <= 1'b0;

    assign q = decision & !pd;

endmodule
