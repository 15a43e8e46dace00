// jamrel_ctrl: symbol timing of the slicer.
// We synchronise bitclk to clk and act on its rising edges once the start-up hold is over.
// At each counted edge the comparator's decision (taken by the comparator at the edge itself)
// goes to dout, and dump shorts the integrator until DUMP_CYCLES later, so the filters' tail of
// the previous symbol is not integrated, and flush empties the filters' capacitors for the first
// cycle of it. valid rises with the first decision whose integration began after the hold, so a
// bit edge that coincides with the enable edge is never counted. gear moves the filters' servo
// to its slow setting late in the hold and stays high until reset.
module jamrel_ctrl #(
    parameter int HOLD_CYCLES = 43,  // with the two arming cycles, 9 us at 5 MHz
    parameter int DUMP_CYCLES = 10,  // dump ends about 2.5 us after the bit edge
    parameter int GEAR_CYCLES = 36   // gear rises about 1.4 us before the hold ends
) (
    input  logic clk,
    input  logic rst,
    input  logic bitclk,
    input  logic cmp,
    output logic dump,
    output logic flush,
    output logic gear,
    output logic dout,
    output logic valid
);

    typedef enum logic [1:0] {HOLD, ARM, RUN} state_t;

    localparam int COUNT_BITS = $clog2(HOLD_CYCLES);

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0] bit_sync;
    logic started;
    logic bit_edge;
    logic rst_n;

    // one inverter for every flop's active-low reset
    assign rst_n = ~rst;

    // bitclk synchroniser and edge detector
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bit_sync <= '0;
        else bit_sync <= {bit_sync[1:0], bitclk};
    end

    assign bit_edge = bit_sync[1] & ~bit_sync[2];

    // hold, arming and symbol timing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= HOLD;
            count <= '0;
            dump <= 1'b0;
            flush <= 1'b0;
            gear <= 1'b0;
            dout <= 1'b0;
            valid <= 1'b0;
            started <= 1'b0;
        end else begin
            flush <= 1'b0;
            case (state)
                HOLD: begin
                    dump <= 1'b1;
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(GEAR_CYCLES - 1)) gear <= 1'b1;
                    if (count == COUNT_BITS'(HOLD_CYCLES - 1)) begin
                        state <= ARM;
                        count <= '0;
                    end
                end

                // two fresh bitclk samples before an edge may count
                ARM: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(1)) begin
                        state <= RUN;
                        count <= '0;
                    end
                end

                default: begin
                    if (bit_edge) begin
                        dout <= cmp;
                        valid <= started;
                        started <= 1'b1;
                        dump <= 1'b1;
                        flush <= 1'b1;
                        count <= '0;
                    end else if (dump && started) begin
                        count <= count + 1'b1;
                        if (count == COUNT_BITS'(DUMP_CYCLES - 1)) dump <= 1'b0;
                    end
                end
            endcase
        end
    end

endmodule
