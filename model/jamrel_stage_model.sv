`timescale 1ns/1ps
// jamrel_stage_model: one N-path filter stage, differential quantities

// The amplifier is a transconductance gm into rout and cp on the output node. Stage 2's node
// is loaded more while the detector dumps (its gate restore paths), and the hold, with the
// servo in its fast gear, has values of its own. The mixer has two floating capacitors: c0 is
// connected while ph0 or ph2 is high and c1 while ph1 or ph3 is high, each through the series
// resistance of that phase's two switches, rsw[k], and with the opposite polarity in ph2 and
// ph3. While flush is high each capacitor is shorted through rflush. Each time step solves the
// node and the connected capacitor by backward Euler, because rsw times cp is well under a
// step while the band-pass settles over microseconds.
module jamrel_stage_model #(
    parameter real GM = 0.0,         // S, source or previous output to short-circuit current
    parameter real ROUT = 0.0,       // Ohm, at the carrier, while the detector integrates
    parameter real CP = 0.0,         // F, everything on the output besides the mixer
    parameter real ROUT_DUMP = 0.0,  // the same while the detector dumps
    parameter real CP_DUMP = 0.0,
    parameter real GM_HOLD = 0.0,    // the same through the hold, servo fast
    parameter real ROUT_HOLD = 0.0,
    parameter real CP_HOLD = 0.0,
    parameter real RSW0 = 0.0, parameter real RSW1 = 0.0,
    parameter real RSW2 = 0.0, parameter real RSW3 = 0.0,  // Ohm, both switches of a phase
    parameter real C0 = 0.0, parameter real C1 = 0.0,      // F
    parameter real RFLUSH = 0.0                            // Ohm, across each capacitor
) (
    input  logic       tick,
    input  real        step_s,
    input  logic       enable,
    input  logic       dumping,
    input  logic       gear,
    input  logic       flush,
    input  logic [3:0] ph,
    input  real        vin,
    output real        vout
);

    real vcap [0:1];
    real cn [0:1];
    real rsw [0:3];
    real v;
    integer k;

    initial begin
        rsw[0] = RSW0; rsw[1] = RSW1; rsw[2] = RSW2; rsw[3] = RSW3;
        cn[0] = C0; cn[1] = C1;
        vcap[0] = 0.0;
        vcap[1] = 0.0;
        v = 0.0;
        vout = 0.0;
    end

    // node and connected capacitor by backward Euler
    always @(posedge tick) begin : update
        real current, a11, a12, a21, a22, b1, b2, det, g, gflush, sign, gm, rout, cp;
        integer on, cap;

        if (!gear) begin
            gm = GM_HOLD;
            rout = ROUT_HOLD;
            cp = CP_HOLD;
        end else begin
            gm = GM;
            rout = dumping ? ROUT_DUMP : ROUT;
            cp = dumping ? CP_DUMP : CP;
        end
        gflush = flush ? 1.0 / RFLUSH : 0.0;

        current = enable ? -gm * vin : 0.0;
        // the phases never overlap, so at most one capacitor is connected
        on = -1;
        for (k = 0; k < 4; k = k + 1) if (ph[k]) on = k;

        if (on < 0) begin
            v = (cp / step_s * v + current) / (cp / step_s + 1.0 / rout);
            for (k = 0; k < 2; k = k + 1) vcap[k] = cn[k] / step_s * vcap[k] / (cn[k] / step_s + gflush);
        end else begin
            cap = on % 2;
            sign = on < 2 ? 1.0 : -1.0;
            g = 1.0 / rsw[on];
            a11 = cp / step_s + 1.0 / rout + g;
            a12 = -g * sign;
            a21 = -g * sign;
            a22 = cn[cap] / step_s + g + gflush;
            b1 = cp / step_s * v + current;
            b2 = cn[cap] / step_s * vcap[cap];
            det = a11 * a22 - a12 * a21;
            v = (b1 * a22 - a12 * b2) / det;
            vcap[cap] = (a11 * b2 - a21 * b1) / det;
            vcap[1 - cap] = cn[1 - cap] / step_s * vcap[1 - cap] / (cn[1 - cap] / step_s + gflush);
        end

        if (!enable) begin
            v = 0.0;
            vcap[0] = 0.0;
            vcap[1] = 0.0;
        end

        vout <= v;
    end

endmodule
