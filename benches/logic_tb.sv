// jamrel_ctrl around the chain's real-number model, checked against OOK patterns
`timescale 1ns / 1ps

module logic_tb;

    // bench clocks and source
    localparam real CLOCK_HALF = 50.0;
    localparam real BIT_PERIOD = 10000.0;
    localparam real FIRST_BIT_EDGE = 75.0;  // 25 ns into a high phase of clk, clear of clk_logic's edges
    localparam real CARRIER = 5.02e6;
    localparam real AMPLITUDE = 2e-3;
    localparam real PATTERN_DELAY = 10000.0;
    localparam real POWER_DOWN = 2000.0;

    // timing of the design
    localparam int HOLD = 45;  // hold and arming, 9 us at 5 MHz
    localparam int LATENCY = 3;  // two synchroniser flops, then the edge detector's cycle
    localparam int DUMP_CYCLES = 10;
    localparam int GEAR_CYCLES = 36;  // gear rises at this clk_logic edge of the hold
    localparam real UPDATE = 1000.0;
    localparam real SETTLE = 10.0;
    localparam real SAMPLE = 5.0;

    localparam int DUMP = 0, DOUT = 1, VALID = 2, FLUSH = 3, GEAR = 4;
    localparam int OUTPUTS = 5;
    string names [OUTPUTS] = '{"dump", "dout", "valid", "flush", "gear"};

    logic clk = 1'b0;
    logic bitclk = 1'b0;
    logic pd;
    real vin = 0.0;
    wire dout, valid, dump, flush, gear, cmp, clk_logic, rst_logic;
    real v1, v2, vint;

    jamrel_model model (
        .clk(clk),
        .bitclk(bitclk),
        .pd(pd),
        .vin(vin),
        .dout(dout),
        .valid(valid),
        .dump(dump),
        .flush(flush),
        .gear(gear),
        .cmp(cmp),
        .clk_logic(clk_logic),
        .rst_logic(rst_logic),
        .v1(v1),
        .v2(v2),
        .vint(vint)
    );

    always #CLOCK_HALF clk = ~clk;

    // pd rises out of an unknown, so that every flop that it resets sees an edge
    initial #1 pd = 1'b1;

    initial begin
        #FIRST_BIT_EDGE;
        forever begin
            bitclk = 1'b1;
            #(BIT_PERIOD / 2);
            bitclk = 1'b0;
            #(BIT_PERIOD / 2);
        end
    end

    // the run in progress
    string pattern = "";
    real pattern_start = 0.0;
    real carrier_phase = 0.0;
    int runs = 0;
    int bits_due = 0;

    function automatic real next_bit_edge(input real at);
        return FIRST_BIT_EDGE + $ceil((at - FIRST_BIT_EDGE) / BIT_PERIOD) * BIT_PERIOD;
    endfunction

    function automatic real last_bit_edge(input real at);
        return FIRST_BIT_EDGE + $floor((at - FIRST_BIT_EDGE) / BIT_PERIOD) * BIT_PERIOD;
    endfunction

    // the bit sent over the symbol that starts at a bit edge, 0 outside the pattern
    function automatic logic sent(input real symbol_start);
        int index;
        if (symbol_start < pattern_start) return 1'b0;
        index = $rtoi((symbol_start - pattern_start) / BIT_PERIOD + 0.5);
        if (index >= pattern.len()) return 1'b0;
        return pattern[index] == "1";
    endfunction

    // OOK source
    always #0.5 begin
        real t;
        t = $realtime;
        if (t >= pattern_start && sent(last_bit_edge(t)))
            vin = AMPLITUDE * $sin(2.0 * 3.14159265358979 * CARRIER * (t - pattern_start) * 1e-9 + carrier_phase);
        else
            vin = 0.0;
    end

    // Enable edge at offset after a bit edge, after at least gap of power-down. The run lasts
    // length from the enable edge, or else to the decision of one symbol past the pattern.
    task automatic enable(input string bits, input real offset, input real phase, input real length = 0.0,
                          input real gap = POWER_DOWN);
        real edge_time, stop;
        edge_time = next_bit_edge($realtime + gap - offset) + offset;
        #(edge_time - $realtime);
        pattern = bits;
        pattern_start = next_bit_edge(edge_time + PATTERN_DELAY);
        carrier_phase = phase * 3.14159265358979 / 180.0;
        stop = length > 0.0 ? edge_time + length : pattern_start + (bits.len() + 1) * BIT_PERIOD + 2000.0;
        bits_due = 0;
        for (int index = 0; index < bits.len(); index++)
            if (pattern_start + (index + 1) * BIT_PERIOD + UPDATE < stop) bits_due++;
        runs++;
        $display("run %0d: enable edge at %0.3f us, %0.3f us after a bit edge", runs, edge_time / 1000.0, offset / 1000.0);
        if (bits.len() > 0) $display("  pattern %s from %0.3f us", bits, pattern_start / 1000.0);
        pd = 1'b0;
        #(stop - $realtime);
        pd = 1'b1;
    endtask

    // expected outputs: a value, from a time on, and x where the design leaves an output free
    logic want [OUTPUTS];
    real settle [OUTPUTS];
    int window [OUTPUTS];
    int failed_in [OUTPUTS];
    int compared_in [OUTPUTS];
    int failures = 0;
    int decisions = 0;
    int bits_checked = 0;
    int decision_window = -1;
    logic decision_is_bit = 1'b0;

    task automatic expect_output(input int which, input logic value, input real after);
        want[which] = value;
        settle[which] = $realtime + after;
        window[which]++;
    endtask

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    initial
        for (int which = 0; which < OUTPUTS; which++) begin
            window[which] = 0;
            failed_in[which] = -1;
            compared_in[which] = -1;
            expect_output(which, 1'b0, SETTLE);
        end

    // ctrl's view of the run
    logic running = 1'b0;
    logic released = 1'b0;
    real enable_time = 0.0;
    int cycles = 0;
    int act_at = -1;
    int dump_end = -1;
    int counted = 0;
    logic last_ignored = 1'b0;
    logic first_counted = 1'b0;

    always @(negedge pd) begin
        enable_time = $realtime;
        running = 1'b1;
        cycles = 0;
        act_at = -1;
        dump_end = -1;
        counted = 0;
    end

    always @(posedge pd)
        if (running) begin
            for (int which = 0; which < OUTPUTS; which++) expect_output(which, 1'b0, SETTLE);
            if (!released) fail("rst_logic was never released");
            if (bits_checked != bits_due) fail($sformatf("%0d of %0d bits were checked", bits_checked, bits_due));
            running = 1'b0;
            released = 1'b0;
            bits_checked = 0;
        end

    always @(negedge rst_logic)
        if (!pd && !released) begin
            released = 1'b1;
            $display("  rst_logic released %0.3f us after the enable edge", ($realtime - enable_time) / 1000.0);
            expect_output(DUMP, 1'bx, 0.0);
            expect_output(DOUT, 1'bx, 0.0);
        end

    always @(posedge clk_logic)
        if (!pd && released) begin
            cycles++;
            if (cycles == 1) expect_output(DUMP, 1'b1, SETTLE);
            if (cycles == GEAR_CYCLES) begin
                expect_output(GEAR, 1'b1, SETTLE);
                $display("  gear due %0.3f us after the enable edge", ($realtime - enable_time) / 1000.0);
            end
            if (cycles == act_at) begin
                expect_output(DUMP, 1'b1, SETTLE);
                expect_output(FLUSH, 1'b1, SETTLE);
                dump_end = cycles + DUMP_CYCLES;
            end
            if (cycles == act_at + 1) expect_output(FLUSH, 1'b0, SETTLE);
            if (cycles == dump_end) expect_output(DUMP, 1'b0, SETTLE);
        end

    // A bit edge counts once ctrl acts on it after the hold. The bit edge on the enable edge
    // comes before the release, so it never counts.
    always @(posedge bitclk) begin
        if (!pd && released && cycles + LATENCY == HOLD) last_ignored = 1'b1;
        if (!pd && released && cycles + LATENCY == HOLD + 1) first_counted = 1'b1;
    end

    always @(posedge bitclk)
        if (!pd && released && cycles + LATENCY > HOLD) begin
            act_at = cycles + LATENCY;
            counted++;
            if (counted == 1)
                $display("  first counted bit edge %0.3f us after the enable edge", ($realtime - enable_time) / 1000.0);
            if (counted >= 2) begin
                expect_output(DOUT, sent($realtime - BIT_PERIOD), UPDATE);
                decision_window = window[DOUT];
                decision_is_bit = $realtime - BIT_PERIOD >= pattern_start
                    && $realtime - BIT_PERIOD < pattern_start + pattern.len() * BIT_PERIOD;
            end
            if (counted == 2) expect_output(VALID, 1'b1, UPDATE);
        end

    // checks
    initial begin
        #1.7;
        forever begin
            logic seen [OUTPUTS];
            seen[DUMP] = dump;
            seen[DOUT] = dout;
            seen[VALID] = valid;
            seen[FLUSH] = flush;
            seen[GEAR] = gear;
            for (int which = 0; which < OUTPUTS; which++)
                if (want[which] !== 1'bx && $realtime >= settle[which]) begin
                    if (which == DOUT && compared_in[which] != window[which] && window[which] == decision_window) begin
                        decisions++;
                        if (decision_is_bit) bits_checked++;
                    end
                    compared_in[which] = window[which];
                    if (seen[which] !== want[which] && failed_in[which] != window[which]) begin
                        failed_in[which] = window[which];
                        fail($sformatf("%s %b, expected %b", names[which], seen[which], want[which]));
                    end
                end
            #SAMPLE;
        end
    end

    initial begin
        // the enable edge on a bit edge, then on a fall and on a rise of clk
        enable("1011", 0.0, 37.0);

        // power-down 5 us into the third bit, and the source sends on through it
        enable("0110", 9725.0, 82.0, 35275.0);

        // The first counted edge comes 9.6 us after the enable edge, ahead of the pattern, so
        // the first valid decision is of an empty symbol.
        enable("1001", 375.0, 150.0);

        // The bit edge steps across the end of the hold by one clk_logic cycle a run, so that
        // one run meets its last cycle and another the first that counts, wherever the model
        // releases rst_logic. Each run ends once dump has fallen after the first counted edge.
        for (int step = 0; step < 4; step++)
            enable("", 1155.0 - 200.0 * step, 0.0, 12500.0);
        #POWER_DOWN;
        if (!last_ignored) fail("no bit edge met the last cycle of the hold");
        if (!first_counted) fail("no bit edge met the first cycle after the hold");
        $display("runs %0d, decisions checked %0d", runs, decisions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
