`timescale 1ns/1ps
// jamrel_model: real-number model of the macro, with jamrel_ctrl's own RTL

// The two stages, the detector and the comparator are driven from one time step; each block
// reads its neighbours' values of the previous step. The parameters come from block runs at one
// corner (jamrel_model_params.svh, written by model/bench.py).
module jamrel_model (
    input  logic clk,
    input  logic bitclk,
    input  logic pd,
    input  real  vin,
    output logic dout,
    output logic valid,
    output logic dump,
    output logic flush,
    output logic gear,
    output logic cmp,
    output logic clk_logic,
    output logic rst_logic,
    output real  v1,
    output real  v2,
    output real  vint
);

    `include "jamrel_model_params.svh"

    // 0.25 ns resolves the 2 to 3 ns non-overlap gap and keeps backward Euler's error on the
    // 1 us band-pass far below a percent
    localparam real STEP_NS = 0.25;

    logic tick = 1'b0;
    real step_s;
    logic [3:0] ph;
    logic dump_logic, flush_logic, gear_logic, dout_logic, valid_logic;

    // time step
    initial step_s = STEP_NS * 1e-9;
    always #(STEP_NS / 2) tick = !tick;

    jamrel_clkgen_model #(.GAP_NS(CLOCK_GAP_NS)) clkgen (
        .clk(clk), .pd(pd), .ph(ph), .clk_logic(clk_logic), .rst_logic(rst_logic)
    );

    jamrel_stage_model #(
        .GM(STAGE1_GM), .ROUT(STAGE1_ROUT), .CP(STAGE1_CP),
        .ROUT_DUMP(STAGE1_ROUT_DUMP), .CP_DUMP(STAGE1_CP_DUMP),
        .GM_HOLD(STAGE1_GM_HOLD), .ROUT_HOLD(STAGE1_ROUT_HOLD), .CP_HOLD(STAGE1_CP_HOLD),
        .RSW0(STAGE1_RSW0), .RSW1(STAGE1_RSW1), .RSW2(STAGE1_RSW2), .RSW3(STAGE1_RSW3),
        .C0(STAGE1_C0), .C1(STAGE1_C1), .RFLUSH(STAGE1_RFLUSH)
    ) stage1 (
        .tick(tick), .step_s(step_s), .enable(!pd), .dumping(dump | pd), .gear(gear), .flush(flush), .ph(ph),
        .vin(vin), .vout(v1)
    );

    jamrel_stage_model #(
        .GM(STAGE2_GM), .ROUT(STAGE2_ROUT), .CP(STAGE2_CP),
        .ROUT_DUMP(STAGE2_ROUT_DUMP), .CP_DUMP(STAGE2_CP_DUMP),
        .GM_HOLD(STAGE2_GM_HOLD), .ROUT_HOLD(STAGE2_ROUT_HOLD), .CP_HOLD(STAGE2_CP_HOLD),
        .RSW0(STAGE2_RSW0), .RSW1(STAGE2_RSW1), .RSW2(STAGE2_RSW2), .RSW3(STAGE2_RSW3),
        .C0(STAGE2_C0), .C1(STAGE2_C1), .RFLUSH(STAGE2_RFLUSH)
    ) stage2 (
        .tick(tick), .step_s(step_s), .enable(!pd), .dumping(dump | pd), .gear(gear), .flush(flush), .ph(ph),
        .vin(v1), .vout(v2)
    );

    jamrel_detector_model detector (
        .tick(tick), .step_s(step_s), .hold(dump | pd), .vin(v2), .vint(vint)
    );

    jamrel_comparator_model #(.OFFSET(COMPARATOR_OFFSET)) comparator (
        .bitclk(bitclk), .pd(pd), .vin(vint), .q(cmp)
    );

    jamrel_ctrl ctrl (
        .clk(clk_logic), .rst(rst_logic), .bitclk(bitclk), .cmp(cmp),
        .dump(dump_logic), .flush(flush_logic), .gear(gear_logic), .dout(dout_logic), .valid(valid_logic)
    );

    // isolation: ctrl's outputs are clamped low while its reset is held
    assign dump = dump_logic & !rst_logic;
    assign flush = flush_logic & !rst_logic;
    assign gear = gear_logic & !rst_logic;
    assign dout = dout_logic & !rst_logic;
    assign valid = valid_logic & !rst_logic;

endmodule
