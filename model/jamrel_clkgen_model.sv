`timescale 1ns/1ps
// jamrel_clkgen_model: enable synchroniser, divide by two, quadrature phases, logic clock and reset

// Gate for gate as the transistor clock generator: the enable is taken on two falling edges
// of clk, the divider runs on the gated clock delayed by the non-overlap gap, and each phase
// is gated by the undelayed clock, so a phase ends at its clk edge and the next starts GAP_NS
// later. rst_logic falls on the third rising edge of the divided clock.
module jamrel_clkgen_model #(
    parameter real GAP_NS = 2.5
) (
    input  logic       clk,
    input  logic       pd,
    output logic [3:0] ph,
    output logic       clk_logic,
    output logic       rst_logic
);

    logic sync1, enable, open, run;
    logic gated, delayed, i, q;
    logic count1, count2;

    // The transistor block's power-on reset clears every flop and latch at power-up.
    initial begin
        sync1 = 1'b0;
        enable = 1'b0;
        open = 1'b0;
        delayed = 1'b0;
        i = 1'b0;
        q = 1'b0;
        run = 1'b0;
        count1 = 1'b0;
        count2 = 1'b0;
    end

    // enable synchroniser, stopped once the divider runs
    always @(negedge clk or posedge pd) begin
        if (pd) begin
            sync1 <= 1'b0;
            enable <= 1'b0;
        end else if (!run) begin
            sync1 <= 1'b1;
            enable <= sync1;
        end
    end

    // glitch-free clock gate
    always @(*) begin
        if (pd) open = 1'b0;
        else if (!clk) open = enable;
    end

    assign gated = clk & open & !pd;

    // non-overlap delay
    always @(gated) delayed <= #(GAP_NS) gated;

    // divide by two
    always @(posedge delayed or posedge pd) begin
        if (pd) i <= 1'b0;
        else i <= !i;
    end

    always @(*) begin
        if (pd) q = 1'b0;
        else if (!delayed) q = i;
    end

    // run and the logic reset count
    always @(posedge i or posedge pd) begin
        if (pd) begin
            run <= 1'b0;
            count1 <= 1'b0;
            count2 <= 1'b0;
        end else if (!count2) begin
            run <= 1'b1;
            count1 <= run;
            count2 <= count1;
        end
    end

    assign rst_logic = !count2;
    assign clk_logic = i;

    // phase decode
    assign ph[0] = i & !q & gated;
    assign ph[1] = i & q & !gated & run;
    assign ph[2] = !i & q & gated;
    assign ph[3] = !i & !q & !gated & run;

endmodule
