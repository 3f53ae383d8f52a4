// -----------------------------------------------------------------------------
// hebo_detector.sv  ZCD comparator with its offset trim DAC
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module hebo_detector #(
    parameter real STEP       = 4.0e-3,    // V per code
    parameter real DELAY      = 30.0,      // ns
    parameter real HIGH_LEVEL = 1.8        // V
) (
    input  real       offset,              // V, input-referred
    input  real       differential,        // V, sw minus the output
    input  wire       cal,
    input  wire [3:0] code,
    output real       residual,            // V, offset left by the trim
    output logic      cmp,
    output real       cmp_level            // V
);

    // -------------------------------------------------------------------------
    // Trim DAC
    // -------------------------------------------------------------------------
    // The half-step unit is steered to the other side while cal is high, so
    // that the search rounds to the nearest code instead of truncating.
    real trim;
    real half_step;
    logic decision;

    assign half_step = cal ? 0.5 : 0.0;
    assign trim      = ($itor(code) - 7.5 - half_step) * STEP;
    assign residual  = offset + ($itor(code) - 7.5) * STEP;

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // In cal the sw input is switched to the output, so the comparator sees
    // its offset and the trim alone. An unknown cal or code gives an unknown
    // output, so that a missing reset shows in the trim search.
    assign decision = $isunknown({cal, code}) ? 1'bx
                    : cal                     ? (offset + trim > 0.0)
                    :                           (differential + offset + trim > 0.0);

    assign #(DELAY) cmp = decision;

    assign cmp_level = (cmp === 1'b1) ? HIGH_LEVEL : 0.0;

endmodule

`default_nettype wire
