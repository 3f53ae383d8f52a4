// -----------------------------------------------------------------------------
// hebo_trim_cosim.sv  simulation top of the trim logic for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module hebo_trim_cosim (
    input  wire       clk,
    input  wire       pd,
    input  wire       cmp3v3,
    input  wire       cmp5v0,
    output wire       cal,
    output wire       ready,
    output wire [3:0] trim3v3,
    output wire [3:0] trim5v0
);

    // d_cosim puts its first input values before any process waits, so a pd
    // that is high from the start would be missed by the edge-triggered
    // resets. It is applied again 1 ps later, as the cells see its level.
    logic pd_seen = 1'b0;

    always @(pd) pd_seen = pd;
    initial #0.001 pd_seen = pd;

    hebo_trim_top top (
        .clk     (clk),
        .pd      (pd_seen),
        .cmp3v3  (cmp3v3),
        .cmp5v0  (cmp5v0),
        .cal     (cal),
        .ready   (ready),
        .trim3v3 (trim3v3),
        .trim5v0 (trim5v0)
    );

endmodule

`default_nettype wire
