`timescale 1ns/1ps
// jamrel_detector_model: squarer, threshold, integrator and dump

// The squarer's net current into the integrator (the difference of its two outputs less
// ithr) is a table against the differential voltage at the detector's pins, taken from a DC
// sweep with the gates driven through their coupling ratios. The dump switch resets vint to
// vdump within tens of ns, so hold clears it at once.
module jamrel_detector_model (
    input  logic tick,
    input  real  step_s,
    input  logic hold,
    input  real  vin,
    output real  vint
);

    `include "jamrel_model_squarer.svh"

    real v;

    function automatic real squarer_current(input real vd);
        real position;
        integer index;
        position = (vd - SQUARER_START) / SQUARER_STEP;
        if (position <= 0.0) return squarer_point(0);
        if (position >= SQUARER_POINTS - 1) return squarer_point(SQUARER_POINTS - 1);
        index = $rtoi($floor(position));
        return squarer_point(index)
            + (position - index) * (squarer_point(index + 1) - squarer_point(index));
    endfunction

    initial begin
        v = 0.0;
        vint = 0.0;
    end

    always @(posedge tick) begin
        if (hold) v = 0.0;
        else v = v + step_s * squarer_current(vin) / INTEGRATOR_C;
        vint <= v;
    end

endmodule
