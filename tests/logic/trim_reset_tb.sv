// -----------------------------------------------------------------------------
// trim_reset_tb.sv  unknown outputs of the trim logic around pd
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module trim_reset_tb;

    // -------------------------------------------------------------------------
    // Clock, detectors and trim logic
    // -------------------------------------------------------------------------
    localparam real PERIOD = 1000.0;    // ns, 1 MHz

    logic clk = 1'b0;
    logic pd;
    real  offset3v3 = 9.0e-3;
    real  offset5v0 = -13.0e-3;
    real  differential = 0.0;
    wire  cmp3v3;
    wire  cmp5v0;
    wire  cal;
    wire  ready;
    wire [3:0] trim3v3;
    wire [3:0] trim5v0;

    always #(PERIOD / 2.0) clk = ~clk;

    hebo_detector detector3v3 (
        .offset       (offset3v3),
        .differential (differential),
        .cal          (cal),
        .code         (trim3v3),
        .residual     (),
        .cmp          (cmp3v3),
        .cmp_level    ()
    );

    hebo_detector detector5v0 (
        .offset       (offset5v0),
        .differential (differential),
        .cal          (cal),
        .code         (trim5v0),
        .residual     (),
        .cmp          (cmp5v0),
        .cmp_level    ()
    );

    hebo_trim_top dut (
        .clk     (clk),
        .pd      (pd),
        .cmp3v3  (cmp3v3),
        .cmp5v0  (cmp5v0),
        .cal     (cal),
        .ready   (ready),
        .trim3v3 (trim3v3),
        .trim5v0 (trim5v0)
    );

    // -------------------------------------------------------------------------
    // Output samples
    // -------------------------------------------------------------------------
    int samples = 0;
    int unknown_outputs = 0;

    task automatic sample_bit(input logic value, input string name, input string when);
        samples++;
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f us: %s is %b %s", $realtime / 1000.0, name, value, when);
        end
    endtask

    task automatic sample_outputs(input string when);
        sample_bit(cal, "cal", when);
        sample_bit(ready, "ready", when);
        for (int index = 0; index < 4; index++) begin
            sample_bit(trim3v3[index], $sformatf("trim3v3[%0d]", index), when);
            sample_bit(trim5v0[index], $sformatf("trim5v0[%0d]", index), when);
        end
    endtask

    // -------------------------------------------------------------------------
    // pd sequence
    // -------------------------------------------------------------------------
    // Sample times in ns after a pd edge, one row each for pd rising, pd
    // falling for a whole search, and pd falling for a search that pd ends.
    // After pd falls they cover the reset synchroniser, the count before
    // cal, the search and the time after ready.
    localparam int AFTER_RISE  = 0;
    localparam int AFTER_FALL  = 1;
    localparam int INTO_SEARCH = 2;

    real sample_times [18] = '{
        0.1, 1.0,    300.0,  1000.0,  2500.0,  4000.0,
        0.1, 1500.0, 9000.0, 24000.0, 36000.0, 45000.0,
        0.1, 1500.0, 9000.0, 19500.0, 24000.0, 27300.0};

    task automatic sample_after(input string edge_name, input int row);
        real start;
        real delay;
        start = $realtime;
        for (int index = 0; index < 6; index++) begin
            delay = sample_times[6 * row + index];
            #(start + delay - $realtime);
            sample_outputs($sformatf("%0.1f us after pd %s", delay / 1000.0, edge_name));
        end
    endtask

    initial begin
        // pd is unknown until the supply is up
        #3.7;
        pd = 1'b1;
        sample_after("rose from unknown", AFTER_RISE);

        // Whole search, then power-down after ready
        pd = 1'b0;
        sample_after("fell", AFTER_FALL);
        pd = 1'b1;
        sample_after("rose after ready", AFTER_RISE);

        // Power-down in the middle of the search
        #612.5;
        pd = 1'b0;
        sample_after("fell", INTO_SEARCH);
        pd = 1'b1;
        sample_after("rose during the search", AFTER_RISE);

        // Wake-up after the interrupted search
        offset3v3 = -21.0e-3;
        offset5v0 = 2.0e-3;
        pd = 1'b0;
        sample_after("fell again", AFTER_FALL);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1_000_000;
        $display("error: the reset test did not finish within 1 ms");
        $fatal(1);
    end

endmodule

`default_nettype wire
