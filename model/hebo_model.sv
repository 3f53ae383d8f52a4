// -----------------------------------------------------------------------------
// hebo_model.sv  real-number model of the HEBO converter
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module hebo_model;

    // -------------------------------------------------------------------------
    // Board
    // -------------------------------------------------------------------------
    real inductance       = 4.7e-6;
    real r_winding        = 0.2;       // DCR
    real r_core           = 1.6e3;     // Q = 40 at 1 MHz
    real c_out            = 2.2e-6;
    real r_pin            = 30e-3;     // package, each power pin
    real r_esr            = 10e-3;

    // -------------------------------------------------------------------------
    // Operating point
    // -------------------------------------------------------------------------
    real vin              = 1.8;
    real target3          = 3.3;
    real target5          = 5.0;
    real iload3           = 1e-3;      // resistive, sized at the target
    real iload5           = 1e-3;

    // -------------------------------------------------------------------------
    // Block figures, from the block benches at the same corner
    // -------------------------------------------------------------------------
    // Power stage
    real r_mn             = 0.5;
    real r_mp5            = 1.0;
    real r_mp3            = 1.0;
    real c_sw             = 10e-12;    // switch node, every device off
    real v_junction       = 0.7;       // MP5 drain junction at 50 mA
    real junction_share   = 0.1;       // of the junction current, into out5v0
    real q_sub5           = 0.0;       // substrate charge of a 5.0 V pulse
    real q_sub3           = 0.0;

    // Peak current and gate drive
    real ipk5             = 0.1;
    real ipk3             = 0.1;
    real e_drive_vin5     = 0.0;       // control and gate energy of a pulse
    real e_drive_vin3     = 0.0;
    real e_drive_vh5      = 0.0;       // the same drawn from out5v0
    real e_drive_vh3      = 0.0;

    // Zero-current detector, latch and PMOS turn-off
    real t_detect5        = 20e-9;
    real t_detect3        = 24e-9;
    real offset5          = 0.0;       // falling trip after trim
    real offset3          = 0.0;

    // Output comparators, at the feedback node
    real ratio3           = 1.2 / 3.3;
    real ratio5           = 1.2 / 5.0;
    real v_fall           = 1.200;
    real v_rise           = 1.204;
    real t_compare        = 0.25e-6;

    // Controller and idle currents
    real t_off            = 100e-9;    // off-time after a release
    real t_timeout5       = 300e-9;
    real t_timeout3       = 700e-9;
    real t_handoff        = 30e-9;     // 3.3 V release while out3v3 is low
    real t_cold_wait      = 3.2e-6;    // after each pulse while out3v3 is low
    real i_idle_vin       = 5e-6;
    real i_idle_out3      = 1e-6;      // divider
    real i_idle_out5      = 1e-6;
    real t_ready          = 36e-6;     // pd falling to ready

    // Cold start
    real v_normal5        = 3.0;       // out5v0 leaves diode mode
    real t_diode_limit    = 20e-6;
    real v_handoff3       = 0.6;       // out3v3 below vin + this hands over

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    real now;                          // s
    real v3, v5;                       // output capacitor voltages
    real sag3, sag5;                   // comparator outputs, 0 or 1
    real sag3_since, sag5_since;       // when the comparator input last crossed
    integer last_output;               // 3 or 5

    // Energy and charge books
    real e_in, e_out3, e_out5, e_start;
    real i_peak_max, i_turnoff_min3, i_turnoff_max3, i_turnoff_min5, i_turnoff_max5;
    integer pulses3, pulses5, timeouts, handoffs, diode_pulses;

    // Output trace, one line a microsecond when +trace=FILE is given
    integer trace         = 0;
    real t_trace          = 0.0;
    real trace_step       = 1e-6;
    string trace_file;

    // Integration steps
    real step_pulse       = 0.2e-9;
    real step_idle        = 20e-9;

    // -------------------------------------------------------------------------
    // Loads and idle currents
    // -------------------------------------------------------------------------
    function automatic real load3(input real v);
        load3 = iload3 * v / target3;
    endfunction

    function automatic real load5(input real v);
        load5 = iload5 * v / target5;
    endfunction

    // The outputs discharge into their loads and dividers for dt. Before
    // out5v0 reaches vin less a junction, the inductor and MP5's junction
    // hold it there, and the input pays the substrate share too.
    task automatic discharge(input real dt, input bit pd);
        real i3, i5, clamp;
        i3 = load3(v3) + (pd ? 0.0 : i_idle_out3 * v3 / target3);
        i5 = load5(v5) + (pd ? 0.0 : i_idle_out5 * v5 / target5);
        v3 = v3 - i3 * dt / c_out;
        v5 = v5 - i5 * dt / c_out;
        clamp = vin - v_junction;
        if (v5 < clamp) begin
            e_in = e_in + vin * (clamp - v5) * c_out / junction_share;
            v5 = clamp;
        end
        if (v3 < 0.0) v3 = 0.0;
        if (!pd) e_in = e_in + vin * i_idle_vin * dt;
        e_out3 = e_out3 + v3 * load3(v3) * dt;
        e_out5 = e_out5 + v5 * load5(v5) * dt;
        now = now + dt;
        if (trace != 0 && now >= t_trace) begin
            $fdisplay(trace, "%.9e %.6f %.6f %.6e %.6e", now, v3, v5, iload3, iload5);
            t_trace = now + trace_step;
        end
    endtask

    // -------------------------------------------------------------------------
    // Output comparators
    // -------------------------------------------------------------------------
    // Hysteretic, with their delay as an inertial delay on the input's
    // crossing of the threshold in force.
    task automatic compare();
        bit below3, below5;
        below3 = (sag3 > 0.5) ? (v3 * ratio3 < v_rise) : (v3 * ratio3 < v_fall);
        below5 = (sag5 > 0.5) ? (v5 * ratio5 < v_rise) : (v5 * ratio5 < v_fall);
        if (below3 == (sag3 > 0.5)) sag3_since = now;
        else if (now - sag3_since >= t_compare) sag3 = below3 ? 1.0 : 0.0;
        if (below5 == (sag5 > 0.5)) sag5_since = now;
        else if (now - sag5_since >= t_compare) sag5 = below5 ? 1.0 : 0.0;
    endtask

    // -------------------------------------------------------------------------
    // One pulse
    // -------------------------------------------------------------------------
    // The inductor is integrated through the charge and the release, with the
    // core loss across it. The books count charge from vin and into each
    // output at their voltages.
    task automatic charge_inductor(inout real il, input real peak, output real t_charge);
        real v_l;
        t_charge = 0.0;
        while (il < peak && t_charge < 1e-6) begin
            v_l = vin - il * (r_winding + r_mn + 2.0 * r_pin);
            il = il + v_l / inductance * step_pulse;
            e_in = e_in + vin * (il + vin / r_core) * step_pulse;
            t_charge = t_charge + step_pulse;
        end
    endtask

    // Release into one output through its PMOS, or through MP5's drain
    // junction while out5v0 is below the diode-mode limit. Ends at the
    // detector's trip plus its delay, at a timeout, or at zero current where
    // the junction alone conducts.
    task automatic release_inductor(inout real il, input integer output_id, input real t_max,
                           input bit diode, output real t_release, output bit timed_out);
        real v_out, r_path, v_sw, i_into, trip, t_trip, delay, offset, share;
        bit tripped;
        t_release = 0.0;
        timed_out = 0;
        tripped = 0;
        t_trip = 0.0;
        r_path = (output_id == 5 ? r_mp5 : r_mp3) + r_winding + 2.0 * r_pin + r_esr;
        delay = (output_id == 5) ? t_detect5 : t_detect3;
        offset = (output_id == 5) ? offset5 : offset3;
        share = diode ? junction_share : 1.0;
        forever begin
            v_out = (output_id == 5) ? v5 : v3;
            v_sw = diode ? v_out + v_junction + il * r_winding : v_out + il * r_path;
            i_into = il + (vin - v_sw) / r_core;
            il = il + (vin - v_sw) / inductance * step_pulse;
            e_in = e_in + vin * i_into * step_pulse;
            if (output_id == 5) v5 = v5 + share * i_into * step_pulse / c_out;
            else                v3 = v3 + i_into * step_pulse / c_out;
            t_release = t_release + step_pulse;

            // Detector on sw - out = il * R_mp against its offset after trim
            if (!diode && !tripped && il * (output_id == 5 ? r_mp5 : r_mp3) <= offset) begin
                tripped = 1;
                t_trip = t_release;
            end
            if (tripped && t_release - t_trip >= delay) break;
            if (diode && il <= 0.0) begin
                il = 0.0;
                break;
            end

            // A junction release that does not end within the diode limit
            // leaves the rest of its current to the next step
            if (diode && t_release >= t_diode_limit) begin
                timed_out = 1;
                break;
            end
            if (!diode && t_release >= t_max) begin
                timed_out = 1;
                break;
            end
        end
    endtask

    task automatic pulse(input integer output_id);
        real il, t_charge, t_release, t_hand, duration, peak, v_out, e_drive;
        bit diode5, timed_out, handed, cold;

        il = 0.0;
        cold = (v3 < vin + v_handoff3);
        peak = (output_id == 5) ? ipk5 : ipk3;
        charge_inductor(il, peak, t_charge);
        duration = t_charge;

        // Charging the switch node to the output takes its energy from the
        // inductor
        v_out = (output_id == 5) ? v5 : v3;
        if (il * il > c_sw * v_out * v_out / inductance)
            il = $sqrt(il * il - c_sw * v_out * v_out / inductance);
        else
            il = 0.0;
        if (il > i_peak_max) i_peak_max = il;

        diode5 = (v5 < v_normal5);
        handed = 0;
        if (output_id == 3 && v3 < vin + v_handoff3) begin
            // Release into out3v3 for the hand-off time, then into out5v0
            release_inductor(il, 3, t_handoff, 0, t_hand, timed_out);
            if (il > i_peak_max) i_peak_max = il;
            duration = duration + t_hand;
            handed = 1;
            handoffs = handoffs + 1;
            release_inductor(il, 5, t_timeout5, diode5, t_release, timed_out);
        end else if (output_id == 5) begin
            release_inductor(il, 5, t_timeout5, diode5, t_release, timed_out);
        end else begin
            release_inductor(il, 3, t_timeout3, 0, t_release, timed_out);
        end
        duration = duration + t_release;
        if (diode5 && (output_id == 5 || handed)) diode_pulses = diode_pulses + 1;
        if (timed_out && !handed) timeouts = timeouts + 1;

        // Turn-off current in normal releases
        if (!diode5 || output_id == 3 && !handed) begin
            if (output_id == 5 || handed) begin
                if (il < i_turnoff_min5) i_turnoff_min5 = il;
                if (il > i_turnoff_max5) i_turnoff_max5 = il;
            end else begin
                if (il < i_turnoff_min3) i_turnoff_min3 = il;
                if (il > i_turnoff_max3) i_turnoff_max3 = il;
            end
        end

        // Substrate charge, gate drive and the bias of the comparators
        if (output_id == 5) begin
            v5 = v5 - q_sub5 / c_out;
            e_in = e_in + e_drive_vin5;
            e_drive = e_drive_vh5;
            pulses5 = pulses5 + 1;
        end else begin
            v3 = v3 - q_sub3 / c_out;
            e_in = e_in + e_drive_vin3;
            e_drive = e_drive_vh3;
            pulses3 = pulses3 + 1;
        end
        v5 = v5 - e_drive / (v5 * c_out);

        // Loads over the pulse, then the off-time, or the cold wait that lets
        // a junction tail end before the next charge
        discharge(duration, 0);
        discharge(cold ? t_cold_wait : t_off, 0);
        last_output = output_id;
    endtask

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------
    // Pulses alternate while both outputs request. While out3v3 is low,
    // out5v0's request starts a 3.3 V pulse whose release is handed on to
    // out5v0, and out3v3's own request starts nothing, so out3v3 charges
    // with every pulse and out5v0 is never charged past its regulation.
    task automatic run(input real t_end, input real t_ready_at);
        bit request3, request5;
        while (now < t_end) begin
            compare();
            if (v3 < vin + v_handoff3) begin
                request3 = (sag5 > 0.5);
                request5 = 0;
            end else begin
                request3 = (sag3 > 0.5);
                request5 = (sag5 > 0.5);
            end
            if (now >= t_ready_at && (request3 || request5)) begin
                if (request3 && request5) pulse(last_output == 5 ? 3 : 5);
                else                      pulse(request5 ? 5 : 3);
            end else begin
                discharge(step_idle, 0);
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Books
    // -------------------------------------------------------------------------
    task automatic open_books();
        e_in = 0.0;
        e_out3 = 0.0;
        e_out5 = 0.0;
        e_start = 0.5 * c_out * (v3 * v3 + v5 * v5);
        pulses3 = 0;
        pulses5 = 0;
        timeouts = 0;
        i_turnoff_min3 = 1.0;
        i_turnoff_max3 = -1.0;
        i_turnoff_min5 = 1.0;
        i_turnoff_max5 = -1.0;
    endtask

    function automatic real efficiency_pct();
        real stored;
        stored = 0.5 * c_out * (v3 * v3 + v5 * v5) - e_start;
        efficiency_pct = 100.0 * (e_out3 + e_out5 + stored) / e_in;
    endfunction

    function automatic real error_pct(input real v, input real target);
        error_pct = 100.0 * (v - target) / target;
        if (error_pct < 0.0) error_pct = -error_pct;
    endfunction

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------
    real window, t_settle, worst3, worst5, t_step, i_low, i_high;
    real t_mark, t_diode_end, t_handoff_end, v5_max;
    integer settled;

    task automatic read_figures();
        void'($value$plusargs("vin=%f", vin));
        void'($value$plusargs("iload3=%f", iload3));
        void'($value$plusargs("iload5=%f", iload5));
        void'($value$plusargs("r_mn=%f", r_mn));
        void'($value$plusargs("r_mp5=%f", r_mp5));
        void'($value$plusargs("r_mp3=%f", r_mp3));
        void'($value$plusargs("c_sw=%f", c_sw));
        void'($value$plusargs("v_junction=%f", v_junction));
        void'($value$plusargs("junction_share=%f", junction_share));
        void'($value$plusargs("q_sub5=%f", q_sub5));
        void'($value$plusargs("q_sub3=%f", q_sub3));
        void'($value$plusargs("ipk5=%f", ipk5));
        void'($value$plusargs("ipk3=%f", ipk3));
        void'($value$plusargs("e_drive_vin5=%f", e_drive_vin5));
        void'($value$plusargs("e_drive_vin3=%f", e_drive_vin3));
        void'($value$plusargs("e_drive_vh5=%f", e_drive_vh5));
        void'($value$plusargs("e_drive_vh3=%f", e_drive_vh3));
        void'($value$plusargs("t_detect5=%f", t_detect5));
        void'($value$plusargs("t_detect3=%f", t_detect3));
        void'($value$plusargs("offset5=%f", offset5));
        void'($value$plusargs("offset3=%f", offset3));
        void'($value$plusargs("ratio3=%f", ratio3));
        void'($value$plusargs("ratio5=%f", ratio5));
        void'($value$plusargs("v_fall=%f", v_fall));
        void'($value$plusargs("v_rise=%f", v_rise));
        void'($value$plusargs("t_compare=%f", t_compare));
        void'($value$plusargs("t_off=%f", t_off));
        void'($value$plusargs("t_handoff=%f", t_handoff));
        void'($value$plusargs("t_cold_wait=%f", t_cold_wait));
        void'($value$plusargs("i_idle_vin=%f", i_idle_vin));
        void'($value$plusargs("i_idle_out3=%f", i_idle_out3));
        void'($value$plusargs("i_idle_out5=%f", i_idle_out5));
        void'($value$plusargs("t_ready=%f", t_ready));
    endtask

    task automatic start(input real v3_start, input real v5_start, input real sagged);
        now = 0.0;
        v3 = v3_start;
        v5 = v5_start;
        sag3 = sagged;
        sag5 = sagged;
        sag3_since = 0.0;
        sag5_since = 0.0;
        last_output = 3;
        i_peak_max = 0.0;
        handoffs = 0;
        diode_pulses = 0;
    endtask

    task automatic start_regulated();
        start(v_fall / ratio3 + 1e-3, v_fall / ratio5 + 1e-3, 0.0);
    endtask

    // Both outputs at 1 mA: efficiency over a window of whole bursts after
    // the first ones have settled
    task automatic regulation();
        start_regulated();
        run(200e-6, 0.0);
        open_books();
        run(200e-6 + window, 0.0);
        $display("model_efficiency_pct = %.3f", efficiency_pct());
        $display("model_pulses_3v3 = %0d", pulses3);
        $display("model_pulses_5v0 = %0d", pulses5);
        $display("model_timeouts = %0d", timeouts);
        $display("model_vout_3v3_v = %.4f", v3);
        $display("model_vout_5v0_v = %.4f", v5);
        $display("model_ioff_3v3_ma = %.2f", 1e3 * i_turnoff_min3);
        $display("model_ioff_5v0_ma = %.2f", 1e3 * i_turnoff_min5);
        $display("model_peak_ma = %.2f", 1e3 * i_peak_max);
    endtask

    // From discharged outputs: out5v0 sits a junction below vin through the
    // inductor, out3v3 at zero. pd falls at 0 and the trim search runs first.
    task automatic cold_start();
        start(0.0, 0.0, 1.0);
        open_books();
        discharge(step_idle, 0);
        settled = 0;
        t_mark = -1.0;
        t_diode_end = -1.0;
        t_handoff_end = -1.0;
        v5_max = 0.0;
        while (now < window && !settled) begin
            run(now + 1e-6, t_ready);
            if (v5 > v5_max) v5_max = v5;
            if (t_diode_end < 0.0 && v5 >= v_normal5) t_diode_end = now;
            if (t_handoff_end < 0.0 && v3 >= vin + v_handoff3) t_handoff_end = now;
            if (error_pct(v3, target3) <= 3.0 && error_pct(v5, target5) <= 3.0) begin
                if (t_mark < 0.0) t_mark = now;
                if (now - t_mark >= 50e-6) settled = 1;
            end else begin
                t_mark = -1.0;
            end
        end
        $display("model_coldstart_peak_ma = %.2f", 1e3 * i_peak_max);
        $display("model_coldstart_handoffs = %0d", handoffs);
        $display("model_coldstart_diode_pulses = %0d", diode_pulses);
        $display("model_coldstart_timeouts = %0d", timeouts);
        $display("model_coldstart_diode_end_us = %.2f", 1e6 * t_diode_end);
        $display("model_coldstart_handoff_end_us = %.2f", 1e6 * t_handoff_end);
        $display("model_coldstart_out3v3_end_v = %.3f", v3);
        $display("model_coldstart_out5v0_end_v = %.3f", v5);
        $display("model_coldstart_out5v0_max_v = %.3f", v5_max);
        if (settled) $display("t_coldstart_us = %.2f", 1e6 * t_mark);
        else         $display("model_coldstart_unsettled_at_us = %.1f", 1e6 * now);
    endtask

    // Long load steps, each output in turn from 100 uA to 1 mA and back,
    // with the other output at 1 mA. Each level is held for t_step.
    task automatic load_steps();
        real base3, base5;
        i_low = 100e-6;
        i_high = 1e-3;
        iload3 = i_high;
        iload5 = i_high;
        start_regulated();
        run(200e-6, 0.0);
        open_books();
        worst3 = 0.0;
        worst5 = 0.0;
        for (int output_id = 3; output_id <= 5; output_id = output_id + 2) begin
            for (int level = 0; level < 3; level = level + 1) begin
                if (output_id == 3) iload3 = (level == 1) ? i_high : i_low;
                else                iload5 = (level == 1) ? i_high : i_low;
                t_settle = now + t_step;
                while (now < t_settle) begin
                    run(now + 1e-6, 0.0);
                    if (error_pct(v3, target3) > worst3) worst3 = error_pct(v3, target3);
                    if (error_pct(v5, target5) > worst5) worst5 = error_pct(v5, target5);
                end
            end
            if (output_id == 3) iload3 = i_high;
            else                iload5 = i_high;
        end
        $display("model_load_step_3v3_error_pct = %.3f", worst3);
        $display("model_load_step_5v0_error_pct = %.3f", worst5);
        $display("model_load_step_timeouts = %0d", timeouts);
    endtask

    initial begin
        read_figures();
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace = $fopen(trace_file, "w");
            $fdisplay(trace, "time v3 v5 iload3 iload5");
        end
        if (!$value$plusargs("window=%f", window)) window = 1e-3;
        if (!$value$plusargs("t_step=%f", t_step)) t_step = 1e-3;
        if ($test$plusargs("coldstart"))     cold_start();
        else if ($test$plusargs("loadstep")) load_steps();
        else                                 regulation();
        if (trace != 0) $fclose(trace);
        $finish;
    end

endmodule
