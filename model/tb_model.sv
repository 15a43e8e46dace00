`timescale 1ns/1ps
// tb_model: the model's input, clocks and records for the model bench and the record targets

module tb_model;

    // stimulus, from plusargs
    real amplitude = 2e-3;     // V peak, differential at the source
    real carrier = 5.02e6;
    real phase_deg = 37.0;
    real duty = 0.5;
    real enable_us = 1.0;
    real first_bit_us = 11.0;
    real stop_us = 52.5;
    real record_from_us = 0.0;
    real record_step_ns = 1.0;
    string pattern = "1011";
    string record = "model.dat";
    integer tone = 0;
    integer hold = 0;

    logic clk = 1'b0, bitclk = 1'b0, pd = 1'b1;
    real vin = 0.0;
    wire dout, valid, dump, cmp, clk_logic, rst_logic;
    real v1, v2, vint;
    integer file;

    jamrel_model dut (
        .clk(clk), .bitclk(bitclk), .pd(pd), .vin(vin),
        .dout(dout), .valid(valid), .dump(dump), .cmp(cmp),
        .clk_logic(clk_logic), .rst_logic(rst_logic),
        .v1(v1), .v2(v2), .vint(vint)
    );

    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("carrier=%f", carrier));
        void'($value$plusargs("phase=%f", phase_deg));
        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("enable_us=%f", enable_us));
        void'($value$plusargs("first_bit_us=%f", first_bit_us));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("record_from_us=%f", record_from_us));
        void'($value$plusargs("record_step_ns=%f", record_step_ns));
        void'($value$plusargs("pattern=%s", pattern));
        void'($value$plusargs("record=%s", record));
        void'($value$plusargs("tone=%d", tone));
        void'($value$plusargs("hold=%d", hold));

        // the detector held in dump and the filters never flushed, as in the extracted filter's
        // gain run
        if (hold) begin
            force dut.dump = 1'b1;
            force dut.flush = 1'b0;
        end
    end

    // 10 MHz clock, its first rise 25 ns before the enable edge as in the chain bench
    initial begin
        #1;
        #(enable_us * 1000.0 - 26.0);
        forever begin
            clk = 1'b1;
            #(100.0 * duty);
            clk = 1'b0;
            #(100.0 * (1.0 - duty));
        end
    end

    // bit clock, rising on the enable edge
    initial begin
        #1;
        #(enable_us * 1000.0 - 1.0);
        forever begin
            bitclk = 1'b1;
            #5000;
            bitclk = 1'b0;
            #5000;
        end
    end

    initial begin
        #1;
        #(enable_us * 1000.0 - 1.0);
        pd = 1'b0;
    end

    // OOK source, one bit a symbol from first_bit_us, or a steady tone
    function automatic real envelope(input real t_us);
        integer index;
        if (tone) return 1.0;
        if (t_us < first_bit_us) return 0.0;
        index = $rtoi($floor((t_us - first_bit_us) / 10.0));
        if (index >= pattern.len()) return 0.0;
        return (pattern[index] == "1") ? 1.0 : 0.0;
    endfunction

    always @(posedge dut.tick) begin : source
        real t;
        t = $realtime * 1e-9;
        vin = amplitude * envelope($realtime * 1e-3) * $sin(2.0 * 3.14159265358979 * carrier * t + phase_deg * 3.14159265358979 / 180.0);
    end

    // record
    initial begin
        file = $fopen(record, "w");
        if (file == 0) $fatal(1, "cannot write %s", record);
        $fdisplay(file, "time v1 v2 vint dump cmp dout valid");
        #(record_from_us * 1000.0 + 0.125);
        forever begin
            $fdisplay(file, "%.10e %.6e %.6e %.6e %0d %0d %0d %0d", $realtime * 1e-9, v1, v2, vint, dump, cmp, dout, valid);
            #(record_step_ns);
        end
    end

    initial begin
        #1;
        #(stop_us * 1000.0);
        $fclose(file);
        $finish;
    end

endmodule
