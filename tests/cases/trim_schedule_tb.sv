// -----------------------------------------------------------------------------
// trim_schedule_tb.sv  cal and ready times of the trim RTL
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module trim_schedule_tb;

    // Clock and pd of a testbench: first rising clock edge and pd fall in ns,
    // by default those of the ZCD trim testbench. The clock runs at 1 MHz.
    logic       clk = 1'b0;
    logic       pd  = 1'b1;
    real        first_edge_ns = 250.0;
    real        pd_fall_ns    = 1000.0;
    logic       cal;
    logic       ready;
    logic [3:0] trim3v3;
    logic [3:0] trim5v0;

    initial begin
        void'($value$plusargs("first_edge_ns=%f", first_edge_ns));
        void'($value$plusargs("pd_fall_ns=%f", pd_fall_ns));
        fork
            begin
                #(first_edge_ns);
                forever begin
                    clk = 1'b1;
                    #500 clk = 1'b0;
                    #500;
                end
            end
            #(pd_fall_ns) pd = 1'b0;
        join
    end

    hebo_trim_cosim dut (
        .clk     (clk),
        .pd      (pd),
        .cmp3v3  (1'b0),
        .cmp5v0  (1'b1),
        .cal     (cal),
        .ready   (ready),
        .trim3v3 (trim3v3),
        .trim5v0 (trim5v0)
    );

    // Times in us
    initial begin
        @(posedge cal);
        $display("t_cal_us = %.4f", $realtime / 1000.0);
        @(posedge ready);
        $display("t_ready_us = %.4f", $realtime / 1000.0);
        $display("trim3v3 = %0d trim5v0 = %0d", trim3v3, trim5v0);
        $finish;
    end

    initial begin
        #100000;
        $display("error: ready never rose");
        $finish;
    end

endmodule

`default_nettype wire
