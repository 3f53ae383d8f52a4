// -----------------------------------------------------------------------------
// hebo_trim.sv  ZCD offset trim search after wake-up
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module hebo_trim (
    input  wire       clk,
    input  wire       pd,
    input  wire       cmp3v3,
    input  wire       cmp5v0,
    output logic      cal,
    output logic      ready,
    output logic [3:0] trim3v3,
    output logic [3:0] trim5v0
);

    // -------------------------------------------------------------------------
    // Schedule, in clocks after the reset release
    // -------------------------------------------------------------------------
    localparam logic [4:0] CAL_START  = 5'd15;   // cal rises on the 16th edge
    localparam logic [4:0] FIRST_BIT  = 5'd22;   // MSB decided 3 edges after cal + 4
    localparam logic [4:0] LAST_BIT   = 5'd31;
    localparam logic [3:0] MID_SCALE  = 4'b1000;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    // pd asserts the reset at once; the release waits for two clock edges.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or posedge pd)
        if (pd) reset_sync <= 2'b00;
        else    reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Comparator synchronisers
    // -------------------------------------------------------------------------
    logic [1:0] sync3v3;
    logic [1:0] sync5v0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sync3v3 <= 2'b00;
            sync5v0 <= 2'b00;
        end else begin
            sync3v3 <= {sync3v3[0], cmp3v3};
            sync5v0 <= {sync5v0[0], cmp5v0};
        end

    // -------------------------------------------------------------------------
    // Clock count
    // -------------------------------------------------------------------------
    logic [4:0] count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)             count <= 5'd0;
        else if (count != LAST_BIT) count <= count + 5'd1;

    // -------------------------------------------------------------------------
    // Successive approximation
    // -------------------------------------------------------------------------
    // A bit is set on one edge, the comparator is sampled on the next and
    // decided two edges later through the synchroniser, so a bit takes three
    // clocks. The MSB is already set by the mid-scale reset value.
    logic       decide;
    logic [1:0] bit_index;

    always_comb begin
        decide    = 1'b0;
        bit_index = 2'd0;
        if (!ready && cal)
            case (count)
                FIRST_BIT:        begin decide = 1'b1; bit_index = 2'd3; end
                FIRST_BIT + 5'd3: begin decide = 1'b1; bit_index = 2'd2; end
                FIRST_BIT + 5'd6: begin decide = 1'b1; bit_index = 2'd1; end
                FIRST_BIT + 5'd9: begin decide = 1'b1; bit_index = 2'd0; end
                default: ;
            endcase
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            trim3v3 <= MID_SCALE;
            trim5v0 <= MID_SCALE;
        end else if (decide) begin
            if (sync3v3[1]) trim3v3[bit_index] <= 1'b0;
            if (sync5v0[1]) trim5v0[bit_index] <= 1'b0;
            if (bit_index != 2'd0) begin
                trim3v3[bit_index - 2'd1] <= 1'b1;
                trim5v0[bit_index - 2'd1] <= 1'b1;
            end
        end

    // -------------------------------------------------------------------------
    // Cal and ready
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cal   <= 1'b0;
            ready <= 1'b0;
        end else if (!ready) begin
            if (count == CAL_START) cal <= 1'b1;
            if (count == LAST_BIT) begin
                cal   <= 1'b0;
                ready <= 1'b1;
            end
        end

endmodule

`default_nettype wire
