// -----------------------------------------------------------------------------
// trim_search_tb.sv  self-checking testbench of the trim search
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module trim_search_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------
    localparam real PERIOD     = 1000.0;    // ns, 1 MHz
    localparam real FIRST_EDGE = 500.0;     // ns
    localparam real STEP_3V3   = 4.5e-3;    // V, the two ends of the step spread
    localparam real STEP_5V0   = 3.5e-3;
    localparam real DELAY      = 30.0;      // ns, comparator
    localparam int  CAL_EDGE   = 18;        // clock edges after pd falls
    localparam int  READY_EDGE = 34;
    localparam real NEAR_EDGE  = 5.0;       // ns, pd this close before an edge may miss it
    localparam real SWING      = 0.1;       // V on the detector inputs after ready
    localparam real HOLD       = 5000.0;    // ns
    localparam real TIMEOUT    = 40000.0;   // ns from pd falling to ready

    // -------------------------------------------------------------------------
    // Clock, detectors and trim logic
    // -------------------------------------------------------------------------
    logic clk = 1'b0;
    logic pd;
    real  offset3v3 = 0.0;
    real  offset5v0 = 0.0;
    real  differential3v3 = 0.0;
    real  differential5v0 = 0.0;
    real  residual3v3;
    real  residual5v0;
    wire  cmp3v3;
    wire  cmp5v0;
    wire  cal;
    wire  ready;
    wire [3:0] trim3v3;
    wire [3:0] trim5v0;

    always #(PERIOD / 2.0) clk = ~clk;

    hebo_detector #(.STEP(STEP_3V3), .DELAY(DELAY)) detector3v3 (
        .offset       (offset3v3),
        .differential (differential3v3),
        .cal          (cal),
        .code         (trim3v3),
        .residual     (residual3v3),
        .cmp          (cmp3v3),
        .cmp_level    ()
    );

    hebo_detector #(.STEP(STEP_5V0), .DELAY(DELAY)) detector5v0 (
        .offset       (offset5v0),
        .differential (differential5v0),
        .cal          (cal),
        .code         (trim5v0),
        .residual     (residual5v0),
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
    // Checks
    // -------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;
    int searches = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic real ideal_raw(input real offset, input real step);
        return 7.5 - offset / step;
    endfunction

    function automatic int ideal_code(input real offset, input real step);
        int code;
        code = $rtoi($floor(ideal_raw(offset, step) + 0.5));
        if (code < 0)  code = 0;
        if (code > 15) code = 15;
        return code;
    endfunction

    // -------------------------------------------------------------------------
    // Clock, cal and ready events
    // -------------------------------------------------------------------------
    // The count of clock edges is taken in the active region, before the trim
    // flops update, so an output that rises on an edge sees that edge counted.
    int  edges = 0;
    int  release_edge = 0;
    int  cal_rises, cal_falls, ready_rises;
    int  cal_rise_edge, ready_rise_edge;
    real cal_rise_time, cal_fall_time, ready_rise_time;

    always @(posedge clk) begin
        edges++;
    end

    always @(posedge cal) begin
        cal_rises++;
        cal_rise_edge = edges - release_edge;
        cal_rise_time = $realtime;
    end

    always @(negedge cal) begin
        cal_falls++;
        cal_fall_time = $realtime;
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_rise_edge = edges - release_edge;
        ready_rise_time = $realtime;
    end

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------
    // A flop may change at the instant pd rises (its asynchronous reset) and
    // at no other time while pd is high or once ready has risen.
    wire [20:0] trim_flops = {dut.trim.reset_sync, dut.trim.sync3v3, dut.trim.sync5v0,
                              dut.trim.count, dut.trim.trim3v3, dut.trim.trim5v0,
                              dut.trim.cal, dut.trim.ready};
    real pd_rise_time = -1.0;
    bit  pd_settled = 1'b0;
    bit  ready_settled = 1'b0;
    int  gated_edges_pd = 0;
    int  gated_edges_ready = 0;
    int  flop_changes_pd = 0;
    int  flop_changes_ready = 0;

    always @(posedge pd) begin
        #1;
        pd_settled = (pd === 1'b1);
    end

    always @(negedge pd) pd_settled = 1'b0;

    always @(posedge ready) begin
        #1;
        ready_settled = (ready === 1'b1);
    end

    always @(negedge ready) ready_settled = 1'b0;

    always @(posedge dut.gated_clk) begin
        if (pd === 1'b1)    gated_edges_pd++;
        if (ready === 1'b1) gated_edges_ready++;
    end

    always @(trim_flops)
        if ($realtime != pd_rise_time) begin
            if (pd_settled)    flop_changes_pd++;
            if (ready_settled) flop_changes_ready++;
        end

    // Each call covers the time since the one before.
    task automatic check_gate(input string name);
        check(gated_edges_pd == 0 && gated_edges_ready == 0,
              $sformatf("%s: %0d gated clock edges with pd high, %0d after ready",
                        name, gated_edges_pd, gated_edges_ready));
        check(flop_changes_pd == 0 && flop_changes_ready == 0,
              $sformatf("%s: %0d trim flop changes with pd high, %0d after ready",
                        name, flop_changes_pd, flop_changes_ready));
        gated_edges_pd     = 0;
        gated_edges_ready  = 0;
        flop_changes_pd    = 0;
        flop_changes_ready = 0;
    endtask

    // The detector inputs swing either side of the trip in operation, so the
    // synchronisers would follow them if the gate let a clock through.
    task automatic swing_inputs(input real duration);
        real stop;
        stop = $realtime + duration;
        while ($realtime + 740.0 <= stop) begin
            differential3v3 = SWING;
            differential5v0 = -SWING;
            #370;
            differential3v3 = -SWING;
            differential5v0 = SWING;
            #370;
        end
        differential3v3 = 0.0;
        differential5v0 = 0.0;
        if (stop > $realtime) #(stop - $realtime);
    endtask

    // -------------------------------------------------------------------------
    // pd
    // -------------------------------------------------------------------------
    // lead is the time from pd falling to the next rising clock edge.
    task automatic release_pd(input real lead);
        @(posedge clk);
        #(PERIOD - lead);
        cal_rises   = 0;
        cal_falls   = 0;
        ready_rises = 0;
        release_edge = edges;
        pd = 1'b0;
    endtask

    task automatic raise_pd(input string name, input bit cal_before);
        if (cal_before)
            check(cal === 1'b1, $sformatf("%s: cal low before pd rose", name));
        pd_rise_time = $realtime;
        pd = 1'b1;
        #0.1;
        check(cal === 1'b0,   $sformatf("%s: cal %b 0.1 ns after pd rose", name, cal));
        check(ready === 1'b0, $sformatf("%s: ready %b 0.1 ns after pd rose", name, ready));
        check(trim3v3 === 4'd8 && trim5v0 === 4'd8,
              $sformatf("%s: codes %0d / %0d, not 8 / 8, 0.1 ns after pd rose",
                        name, trim3v3, trim5v0));
        swing_inputs(HOLD);
        check(cal === 1'b0 && ready === 1'b0 && trim3v3 === 4'd8 && trim5v0 === 4'd8,
              $sformatf("%s: cal %b ready %b codes %0d / %0d with pd high",
                        name, cal, ready, trim3v3, trim5v0));
        check_gate(name);
    endtask

    // -------------------------------------------------------------------------
    // One search
    // -------------------------------------------------------------------------
    task automatic check_code(input string name, input string detector, input real offset,
                              input real step, input logic [3:0] code, input real residual);
        real raw;
        int  ideal;
        raw   = ideal_raw(offset, step);
        ideal = ideal_code(offset, step);
        check(code === ideal,
              $sformatf("%s: %s offset %+0.3f mV gave code %0d, not %0d",
                        name, detector, 1e3 * offset, code, ideal));
        if (raw >= -0.5 && raw <= 15.5)
            check(residual <= 0.5 * step + 1e-12 && residual >= -0.5 * step - 1e-12,
                  $sformatf("%s: %s residual %+0.3f mV over half a step",
                            name, detector, 1e3 * residual));
    endtask

    function automatic bit on_clock_edge(input real time_ns);
        real since;
        since = time_ns - FIRST_EDGE;
        return since - PERIOD * $floor(since / PERIOD + 0.5) == 0.0;
    endfunction

    task automatic check_schedule(input string name, input real lead);
        bit near;
        near = lead < NEAR_EDGE;
        check(cal_rises == 1 && ready_rises == 1 && cal_falls == 1,
              $sformatf("%s: cal rose %0d and fell %0d times, ready rose %0d times",
                        name, cal_rises, cal_falls, ready_rises));
        check(cal_rise_edge == CAL_EDGE || (near && cal_rise_edge == CAL_EDGE + 1),
              $sformatf("%s: cal rose on clock edge %0d after pd fell", name, cal_rise_edge));
        check(ready_rise_edge == cal_rise_edge + READY_EDGE - CAL_EDGE,
              $sformatf("%s: ready rose on clock edge %0d, cal on %0d",
                        name, ready_rise_edge, cal_rise_edge));
        check(on_clock_edge(cal_rise_time) && on_clock_edge(ready_rise_time),
              $sformatf("%s: cal at %0.4f us and ready at %0.4f us off the clock edges",
                        name, cal_rise_time / 1000.0, ready_rise_time / 1000.0));
        check(cal_fall_time == ready_rise_time,
              $sformatf("%s: cal fell at %0.4f us, ready rose at %0.4f us",
                        name, cal_fall_time / 1000.0, ready_rise_time / 1000.0));
    endtask

    // pd is high on entry and on return.
    task automatic search(input string name, input real offset_3v3, input real offset_5v0,
                          input real lead, input real pd_delay);
        real        start;
        logic [3:0] code3v3;
        logic [3:0] code5v0;

        searches++;
        offset3v3 = offset_3v3;
        offset5v0 = offset_5v0;
        release_pd(lead);
        start = $realtime;

        // Search
        while (ready !== 1'b1 && $realtime - start < TIMEOUT) @(negedge clk);
        check(ready === 1'b1, $sformatf("%s: ready not high %0.1f us after pd fell",
                                        name, TIMEOUT / 1000.0));
        if (ready === 1'b1) begin
            check_schedule(name, lead);
            check_code(name, "3v3", offset3v3, STEP_3V3, trim3v3, residual3v3);
            check_code(name, "5v0", offset5v0, STEP_5V0, trim5v0, residual5v0);
        end

        // Hold after ready
        code3v3 = trim3v3;
        code5v0 = trim5v0;
        swing_inputs(HOLD);
        check(ready === 1'b1 && cal === 1'b0 && trim3v3 === code3v3 && trim5v0 === code5v0,
              $sformatf("%s: ready %b cal %b codes %0d / %0d after the hold, %0d / %0d at ready",
                        name, ready, cal, trim3v3, trim5v0, code3v3, code5v0));
        check_gate(name);

        // Power-down
        @(posedge clk);
        #(pd_delay);
        raise_pd({name, " power-down"}, 1'b0);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // Point 2 * (c - 1) lies a quarter step above the boundary between codes
    // c - 1 and c, and rounds to c - 1. Point 2 * (c - 1) + 1 lies a quarter
    // step below and rounds to c.
    localparam int POINTS = 30;

    function automatic real boundary_point(input int index, input real step);
        int boundary;
        boundary = 1 + (index % POINTS) / 2;
        return (8.0 - boundary + ((index % 2 == 0) ? 0.25 : -0.25)) * step;
    endfunction

    // pd rises abort_delay after clock edge abort_edge of the search, then a
    // second wake-up at other points must search normally.
    task automatic abort(input string name, input int point3v3, input int point5v0,
                         input int abort_edge, input real abort_delay);
        searches++;
        offset3v3 = boundary_point(point3v3, STEP_3V3);
        offset5v0 = boundary_point(point5v0, STEP_5V0);
        release_pd(250.0);
        #(250.0 + (abort_edge - 1) * PERIOD + abort_delay);
        check(ready === 1'b0, $sformatf("%s: ready high before pd rose", name));
        raise_pd(name, abort_edge >= CAL_EDGE);
        search({name, " wake-up"}, boundary_point(point3v3 + 13, STEP_3V3),
               boundary_point(point5v0 + 17, STEP_5V0), 250.0, 600.0);
    endtask

    real clamp_steps [3] = '{8.25, 10.0, 20.0};
    real leads [10] = '{0.5, 2.0, 4.0, 250.0, 499.5, 500.5, 750.0, 996.0, 998.0, 999.5};
    int  abort_edges [12] = '{1, 2, 10, 17, 18, 20, 22, 23, 26, 29, 32, 33};
    real abort_delays [12] = '{1.0, 500.0, 300.0, 999.0, 1.0, 500.0, 0.5, 1.0, 400.0, 998.0,
                               700.0, 998.0};

    initial begin
        int index;

        // pd is unknown until the supply is up
        #1;
        pd_rise_time = $realtime;
        pd = 1'b1;
        swing_inputs(3000.0);
        check_gate("start");

        // Quarter step either side of every code boundary
        for (index = 0; index < POINTS; index++)
            search($sformatf("boundary %0d", index),
                   boundary_point(index, STEP_3V3),
                   boundary_point(POINTS - 1 - index, STEP_5V0),
                   250.0 + 23.0 * index, 100.0 + 29.0 * index);

        // Ends of the range
        for (index = 0; index < 3; index++) begin
            search($sformatf("clamp %0d high", index), clamp_steps[index] * STEP_3V3,
                   -clamp_steps[index] * STEP_5V0, 300.0, 0.5);
            search($sformatf("clamp %0d low", index), -clamp_steps[index] * STEP_3V3,
                   clamp_steps[index] * STEP_5V0, 300.0, 999.5);
        end

        // pd released at clock phases
        for (index = 0; index < 10; index++)
            search($sformatf("phase %0.1f ns", leads[index]),
                   boundary_point(3 * index, STEP_3V3),
                   boundary_point(7 * index + 11, STEP_5V0),
                   leads[index], 500.0);

        // pd raised during the search
        for (index = 0; index < 12; index++)
            abort($sformatf("abort at edge %0d + %0.1f ns", abort_edges[index], abort_delays[index]),
                  5 * index + 2, 11 * index + 7, abort_edges[index], abort_delays[index]);

        check_gate("end");
        $display("searches = %0d", searches);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20_000_000;
        $display("error: the testbench did not finish within 20 ms");
        $fatal(1);
    end

endmodule

`default_nettype wire
