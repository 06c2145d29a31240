// Model runner: the real logic around the real-number clockgen, driven by
// plusargs. Modes coldstart, trim, step and ramp print name = value lines;
// a parameter file that is not whole, or any assertion, ends it non-zero.

`timescale 1ns/1fs

module model_top;

    // logic and model
    logic       ref_clk;
    real        ref_rise;
    real        shift_ns = 0.0;
    real        jitter_ns = 0.0;
    logic       rst_n = 1'b1;
    logic       reg_we = 1'b0;
    logic [2:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic [7:0] reg_rdata;

    logic       cal, force_lo, force_mid, force_hi, pfd_rst, lock;
    logic [3:0] band;
    logic [5:0] code;
    logic [4:0] n;
    logic [1:0] sel, load;
    logic       en_pre1, en_pre2, en_i, en_p;
    logic [5:0] wi, wq;
    logic       fb, pe_up, pe_dn, load_clk, clk_i, clk_p;
    real        vctrl, ring_frequency;

    // direct drive for the step mode
    logic       direct = 1'b0;
    logic [3:0] direct_band = '0;
    logic [5:0] direct_code = '0;
    logic [4:0] direct_n = '0;
    logic       direct_pfd_rst = 1'b1;

    logic       model_reset = 1'b0;
    real        initial_v = 0.0;
    real        ring_blend = 0.0;
    real        ring_scale = 1.0;
    int         failures;

    reference reference_clock (
        .shift_ns  (shift_ns),
        .jitter_ns (jitter_ns),
        .ref_clk   (ref_clk),
        .last_rise (ref_rise)
    );

    clockgen_logic logic_core (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .fb        (fb),
        .pe_up     (pe_up),
        .pe_dn     (pe_dn),
        .load_clk  (load_clk),
        .cal       (cal),
        .force_lo  (force_lo),
        .force_mid (force_mid),
        .force_hi  (force_hi),
        .pfd_rst   (pfd_rst),
        .band      (band),
        .code      (code),
        .n         (n),
        .sel       (sel),
        .en_pre1   (en_pre1),
        .en_pre2   (en_pre2),
        .load      (load),
        .wi        (wi),
        .wq        (wq),
        .en_i      (en_i),
        .en_p      (en_p),
        .lock      (lock)
    );

    clockgen_model analog (
        .ref_clk        (ref_clk),
        .cal            (direct ? 1'b0 : cal),
        .band           (direct ? direct_band : band),
        .code           (direct ? direct_code : code),
        .n              (direct ? direct_n : n),
        .force_lo       (direct ? 1'b0 : force_lo),
        .force_hi       (direct ? 1'b0 : force_hi),
        .force_mid      (direct ? 1'b0 : force_mid),
        .sel            (sel),
        .en_pre1        (en_pre1),
        .en_pre2        (en_pre2),
        .load           (load),
        .wi             (wi),
        .wq             (wq),
        .en_i           (en_i),
        .en_p           (en_p),
        .pfd_rst        (direct ? direct_pfd_rst : pfd_rst),
        .clk_i          (clk_i),
        .clk_p          (clk_p),
        .fb             (fb),
        .pe_up          (pe_up),
        .pe_dn          (pe_dn),
        .load_clk       (load_clk),
        .vctrl          (vctrl),
        .ring_frequency (ring_frequency),
        .model_reset    (model_reset),
        .initial_v      (initial_v),
        .loop_hold      (1'b0),
        .ring_blend     (ring_blend),
        .ring_scale     (ring_scale),
        .ring_pull      (0.0),
        .ring_hold_hz   (0.0),
        .ring_top_hz    (0.0),
        .divider_limit_hz (0.0)
    );

    model_checks checks (
        .rst_n          (rst_n || direct),
        .cal            (direct ? 1'b0 : cal),
        .lock           (lock),
        .code           (direct ? direct_code : code),
        .sel            (sel),
        .clk_i          (clk_i),
        .clk_p          (clk_p),
        .vctrl          (vctrl),
        .ring_frequency (ring_frequency),
        .failures       (failures)
    );

    // register access in the reference domain
    task automatic write_register(logic [2:0] address, logic [7:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic fail(string message);
        $display("ERROR: %s", message);
        $fatal(1, "model run failed");
    endtask

    task automatic finish_run();
        $display("model_assertions = %0d", failures);
        if (failures > 0) $fatal(1, "model assertions failed");
        $finish(0);
    endtask

    function automatic logic [4:0] divider_pins(int ratio);
        return (ratio >= 16) ? {1'b1, 4'(ratio - 16)} : {2'b01, 3'(ratio - 8)};
    endfunction

    // reset, then enable with N written
    task automatic cold_start(int target, logic [7:0] control, int band_override);
        rst_n = 1'b0;
        model_reset = 1'b1;
        #50.0;
        model_reset = 1'b0;
        #50.0;
        rst_n = 1'b1;
        write_register(3'd4, 8'(band_override));
        write_register(3'd0, control);
        write_register(3'd1, 8'(target));
    endtask

    real lock_time;

    task automatic wait_lock(real limit_us, output logic found);
        found = 1'b0;
        while ($realtime < limit_us * 1000.0) begin
            @(posedge ref_clk);
            if (lock) begin
                found = 1'b1;
                lock_time = $realtime;
                return;
            end
            if (logic_core.sequence_control.state == 4'd9) return;
        end
    endtask

    // plusargs
    string params_file, params2_file, mode;
    int    target_n = 16;
    int    band_arg = 0;
    int    code_arg = 27;
    int    cycles = 100;
    real   vctrl_arg = 0.85;
    real   step_ps = 0.0;
    real   ramp_us = 10.0;
    // The model's detector has no input delay, so the sampler's window is the pesample
    // threshold plus the reset delay: 0.64, 0.67 and 0.57 ns at tt, ss and ff in its design
    // bench. The narrowest of the three is kept for every corner, the harder case for lock.
    real   sample_delay_ns = 0.57;
    string problem;

    // cold start trace for benches/plot_reset.py, one line a reference cycle (+trace=1)
    bit trace_on;
    initial trace_on = $test$plusargs("trace");
    always @(posedge ref_clk)
        if (trace_on && mode == "coldstart")
            $display("trace %0.4f %0.5f %0d %0d", $realtime / 1000.0 - 0.1, vctrl,
                     logic_core.sequence_control.state, lock);

    initial begin
        logic found;

        if (!$value$plusargs("params=%s", params_file)) fail("no +params=FILE");
        if (!$value$plusargs("mode=%s", mode)) fail("no +mode=MODE");
        if (!$value$plusargs("n=%d", target_n)) fail("no +n=N");
        if (mode == "trim" || mode == "step")
            if (!$value$plusargs("band=%d", band_arg)) fail("no +band=B");
        if (mode == "step") begin
            if (!$value$plusargs("code=%d", code_arg)) fail("no +code=C");
            if (!$value$plusargs("vctrl=%f", vctrl_arg)) fail("no +vctrl=V");
            if (!$value$plusargs("step_ps=%f", step_ps)) fail("no +step_ps=P");
            if (!$value$plusargs("cycles=%d", cycles)) fail("no +cycles=K");
        end
        if (mode == "ramp" && !$value$plusargs("ramp_us=%f", ramp_us)) fail("no +ramp_us=T");
        void'($value$plusargs("ring_scale=%f", ring_scale));
        if ($value$plusargs("sample_delay_ns=%f", sample_delay_ns)
            && (sample_delay_ns < 0.1 || sample_delay_ns > 5.0))
            fail($sformatf("+sample_delay_ns=%0.3f outside 0.1 to 5", sample_delay_ns));
        model_params::sample_delay = sample_delay_ns * 1.0e-9;
        if (target_n < 10 || target_n > 20) fail($sformatf("+n=%0d outside 10 to 20", target_n));
        if (band_arg < 0 || band_arg > 15) fail($sformatf("+band=%0d outside 0 to 15", band_arg));
        if (code_arg < 0 || code_arg > 63) fail($sformatf("+code=%0d outside 0 to 63", code_arg));

        problem = model_params::load(params_file, 0);
        if (problem != "") fail(problem);

        case (mode)
            "coldstart": begin
                real vctrl_sum;
                int  samples;

                cold_start(target_n, 8'h01, 0);
                wait_lock(60.0, found);
                vctrl_sum = 0.0;
                samples = 0;
                if (found)
                    repeat (100) begin
                        @(posedge ref_clk);
                        vctrl_sum += vctrl;
                        samples++;
                    end
                $display("lock_time_us = %0.3f", found ? lock_time / 1000.0 - 0.1 : -1.0);
                $display("band = %0d", band);
                $display("pump_code = %0d", code);
                $display("vctrl_lock_v = %0.4f", found ? vctrl_sum / samples : vctrl);
                $display("unreachable = %0d", logic_core.sequence_control.unreachable);
                $display("trim_fail = %0d", logic_core.sequence_control.trim_fail);
                $display("count_lo = %0d", logic_core.sequence_control.count_lo);
                $display("count_hi = %0d", logic_core.sequence_control.count_hi);
                $display("locked = %0d", found);
                finish_run();
            end

            "trim": begin
                cold_start(target_n, 8'h05, band_arg);
                while (logic_core.sequence_control.state != 4'd7 && $realtime < 40000.0)
                    @(posedge ref_clk);
                if (logic_core.sequence_control.state != 4'd7) fail("trim did not end");
                $display("pump_code = %0d", code);
                $display("count_lo = %0d", logic_core.sequence_control.count_lo);
                $display("count_hi = %0d", logic_core.sequence_control.count_hi);
                $display("trim_fail = %0d", logic_core.sequence_control.trim_fail);
                finish_run();
            end

            "step": begin
                real ref_times [$];
                real fb_times [$];
                real fb_edge;
                real best;
                real offset;
                real release_ps;

                if (!$value$plusargs("release_ps=%f", release_ps)) fail("no +release_ps=P");
                if (release_ps < 0.0 || release_ps > 5000.0) fail("+release_ps outside 0 to 5000");
                if (cycles < 1 || cycles > 100000) fail("+cycles outside 1 to 100000");
                direct      = 1'b1;
                direct_band = 4'(band_arg);
                direct_code = 6'(code_arg);
                direct_n    = divider_pins(target_n);
                initial_v   = vctrl_arg;
                rst_n       = 1'b0;
                model_reset = 1'b1;
                #50.0;
                model_reset = 1'b0;

                // line the reference up with fb, step included, while the detector is held
                @(posedge fb);
                @(posedge fb);
                fb_edge = $realtime;
                @(posedge fb);
                offset = $realtime + ($realtime - fb_edge) - 20.0 * $ceil(($realtime + 5.0) / 20.0);
                shift_ns = offset + step_ps / 1000.0;
                fork
                    forever begin
                        @(posedge fb);
                        fb_times.push_back($realtime);
                    end
                join_none

                // The first reference edge after the shift can still fall on the old grid. The
                // sequencer's flop releases rst its clock-to-output delay after the second one.
                @(posedge ref_clk);
                @(posedge ref_clk);
                ref_times.push_back($realtime);
                #(release_ps / 1000.0);
                direct_pfd_rst = 1'b0;

                repeat (cycles - 1) begin
                    @(posedge ref_clk);
                    ref_times.push_back($realtime);
                end
                #15.0;
                foreach (ref_times[k]) begin
                    best = 1.0e9;
                    foreach (fb_times[j])
                        if ((fb_times[j] - ref_times[k]) * (fb_times[j] - ref_times[k]) < best * best)
                            best = fb_times[j] - ref_times[k];
                    $display("step %0d %0.6e", k, best * 1.0e-9);
                end
                finish_run();
            end

            "ramp": begin
                real  start;
                real  vctrl_min = 10.0;
                real  vctrl_max = -10.0;
                logic held = 1'b1;

                if (!$value$plusargs("params2=%s", params2_file)) fail("no +params2=FILE");
                problem = model_params::load(params2_file, 1);
                if (problem != "") fail(problem);
                if (ramp_us <= 0.0 || ramp_us > 1000.0) fail("+ramp_us outside 0 to 1000");

                cold_start(target_n, 8'h01, 0);
                wait_lock(60.0, found);
                if (!found) held = 1'b0;
                start = $realtime;
                while (found && $realtime < start + ramp_us * 1000.0 + 2000.0) begin
                    #10.0;
                    ring_blend = ($realtime - start) / (ramp_us * 1000.0);
                    if (ring_blend > 1.0) ring_blend = 1.0;
                    if (vctrl < vctrl_min) vctrl_min = vctrl;
                    if (vctrl > vctrl_max) vctrl_max = vctrl;
                    if (!lock || logic_core.registers.lost) held = 1'b0;
                end
                $display("ramp_lock_held = %0d", held);
                $display("vctrl_min_v = %0.4f", found ? vctrl_min : vctrl);
                $display("vctrl_max_v = %0.4f", found ? vctrl_max : vctrl);
                finish_run();
            end

            default: fail({"unknown mode ", mode});
        endcase
    end

endmodule
