// jamrel_ctrl from unknown flops through reset, RTL or gate netlist
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real CLOCK_HALF = 100.0;
    localparam real BIT_HALF = 5000.0;
    localparam real ASSERT = 130.0;
    localparam real RELEASE = 2037.0;
    localparam real KNOWN_CMP = 1000.0;
    localparam int CYCLES_AFTER = 400;
    localparam int SHOWN = 20;

    logic clk = 1'b0;
    logic rst = 1'bx;
    logic bitclk = 1'b0;
    logic cmp = 1'bx;
    wire dump, flush, gear, dout, valid;

    jamrel_ctrl dut (
        .clk(clk),
        .rst(rst),
        .bitclk(bitclk),
        .cmp(cmp),
        .dump(dump),
        .flush(flush),
        .gear(gear),
        .dout(dout),
        .valid(valid)
    );

    always #CLOCK_HALF clk = ~clk;

    initial begin
        #730.0;
        forever begin
            bitclk = ~bitclk;
            #BIT_HALF;
        end
    end

    // rst and cmp start unknown. cmp stays unknown through the first half of the reset, which no
    // flop may depend on, and holds a known decision from then on, as the comparator's latch does.
    initial begin
        #ASSERT rst = 1'b1;
        #(KNOWN_CMP - ASSERT) cmp = 1'b0;
        #(RELEASE - KNOWN_CMP) rst = 1'b0;
    end

    logic [7:0] decisions = 8'b1011_0010;
    always @(posedge bitclk)
        if (cmp !== 1'bx) begin
            cmp = decisions[7];
            decisions = {decisions[6:0], decisions[7]};
        end

    int unknown = 0;
    int samples = 0;

    task automatic look(input string name, input logic value);
        samples++;
        if (value === 1'bx || value === 1'bz) begin
            unknown++;
            if (unknown <= SHOWN)
                $display("unknown %s (%b) at %0.1f ns, rst %b", name, value, $realtime, rst);
        end
    endtask

    initial begin
        #ASSERT;
        @(clk);
        repeat (2 * ($rtoi((RELEASE - ASSERT) / (2 * CLOCK_HALF)) + CYCLES_AFTER)) begin
            look("dump", dump);
            look("flush", flush);
            look("gear", gear);
            look("dout", dout);
            look("valid", valid);
            @(clk);
        end
        if (unknown > SHOWN) $display("%0d more unknown samples not shown", unknown - SHOWN);
        $display("samples %0d at every clk edge from the reset assertion", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
