`timescale 1ns/1ps
// jamrel_stage_model: one N-path filter stage, differential quantities

// The amplifier is a transconductance gm into rout and cp on the output node. Path k is a
// floating capacitor cn[k] behind the series resistance of its two switches, rsw[k], and is
// connected while ph[k] is high. Each time step solves the node and the connected path by
// backward Euler, because rsw times cp is well under a step while the band-pass settles over
// microseconds.
module jamrel_stage_model #(
    parameter real GM = 0.0,     // S, source or previous output to short-circuit current
    parameter real ROUT = 0.0,   // Ohm, at the carrier
    parameter real CP = 0.0,     // F, everything on the output besides the mixer
    parameter real RSW0 = 0.0, parameter real RSW1 = 0.0,
    parameter real RSW2 = 0.0, parameter real RSW3 = 0.0,  // Ohm, both switches of a path
    parameter real CN0 = 0.0, parameter real CN1 = 0.0,
    parameter real CN2 = 0.0, parameter real CN3 = 0.0     // F
) (
    input  logic       tick,
    input  real        step_s,
    input  logic       enable,
    input  logic [3:0] ph,
    input  real        vin,
    output real        vout
);

    real vpath [0:3];
    real rsw [0:3];
    real cn [0:3];
    real v;
    integer k;

    initial begin
        rsw[0] = RSW0; rsw[1] = RSW1; rsw[2] = RSW2; rsw[3] = RSW3;
        cn[0] = CN0; cn[1] = CN1; cn[2] = CN2; cn[3] = CN3;
        for (k = 0; k < 4; k = k + 1) vpath[k] = 0.0;
        v = 0.0;
        vout = 0.0;
    end

    // node and connected path by backward Euler
    always @(posedge tick) begin : update
        real current, a11, a12, a21, a22, b1, b2, det, g;
        integer on;

        current = enable ? -GM * vin : 0.0;
        // the phases never overlap, so at most one path is connected
        on = -1;
        for (k = 0; k < 4; k = k + 1) if (ph[k]) on = k;

        if (on < 0) begin
            v = (CP / step_s * v + current) / (CP / step_s + 1.0 / ROUT);
        end else begin
            g = 1.0 / rsw[on];
            a11 = CP / step_s + 1.0 / ROUT + g;
            a12 = -g;
            a21 = -g;
            a22 = cn[on] / step_s + g;
            b1 = CP / step_s * v + current;
            b2 = cn[on] / step_s * vpath[on];
            det = a11 * a22 - a12 * a21;
            v = (b1 * a22 - a12 * b2) / det;
            vpath[on] = (a11 * b2 - a21 * b1) / det;
        end

        if (!enable) begin
            v = 0.0;
            for (k = 0; k < 4; k = k + 1) vpath[k] = 0.0;
        end

        vout <= v;
    end

endmodule
