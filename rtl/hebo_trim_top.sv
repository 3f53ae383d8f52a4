// -----------------------------------------------------------------------------
// hebo_trim_top.sv  trim search behind the kit clock gate
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module hebo_trim_top (
    input  wire       clk,
    input  wire       pd,
    input  wire       cmp3v3,
    input  wire       cmp5v0,
    output wire       cal,
    output wire       ready,
    output wire [3:0] trim3v3,
    output wire [3:0] trim5v0
);

    // Kit gate, so that no flop sees the clock while pd is high or once
    // ready has risen. The search holds its codes without a clock.
    wire gated_clk;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (~(pd | ready)),
        .GCLK (gated_clk)
    );

    hebo_trim trim (
        .clk     (gated_clk),
        .pd      (pd),
        .cmp3v3  (cmp3v3),
        .cmp5v0  (cmp5v0),
        .cal     (cal),
        .ready   (ready),
        .trim3v3 (trim3v3),
        .trim5v0 (trim5v0)
    );

endmodule

`default_nettype wire
