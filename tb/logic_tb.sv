// Self-checking testbench of clockgen_logic closed around the real-number
// model. A failing check prints a FAIL line, or a MISS line when tb/misses
// lists it with its reason, and the run ends with both counts.

`timescale 1ns/1fs

module logic_tb;

    // logic, model and knobs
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

    logic       model_reset = 1'b0;
    logic       loop_hold = 1'b0;
    real        ring_blend = 0.0;
    real        ring_scale = 1.0;
    real        ring_pull = 0.0;
    real        ring_hold_hz = 0.0;
    real        ring_top_hz = 0.0;
    real        divider_limit_hz = 0.0;
    int         assertion_failures;

    reference reference_clock (
        .shift_ns  (shift_ns),
        .jitter_ns (jitter_ns),
        .ref_clk   (ref_clk),
        .last_rise (ref_rise)
    );

    clockgen_logic dut (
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
        .cal            (cal),
        .band           (band),
        .code           (code),
        .n              (n),
        .force_lo       (force_lo),
        .force_hi       (force_hi),
        .force_mid      (force_mid),
        .sel            (sel),
        .en_pre1        (en_pre1),
        .en_pre2        (en_pre2),
        .load           (load),
        .wi             (wi),
        .wq             (wq),
        .en_i           (en_i),
        .en_p           (en_p),
        .pfd_rst        (pfd_rst),
        .clk_i          (clk_i),
        .clk_p          (clk_p),
        .fb             (fb),
        .pe_up          (pe_up),
        .pe_dn          (pe_dn),
        .load_clk       (load_clk),
        .vctrl          (vctrl),
        .ring_frequency (ring_frequency),
        .model_reset    (model_reset),
        .initial_v      (0.0),
        .loop_hold      (loop_hold),
        .ring_blend     (ring_blend),
        .ring_scale     (ring_scale),
        .ring_pull      (ring_pull),
        .ring_hold_hz   (ring_hold_hz),
        .ring_top_hz    (ring_top_hz),
        .divider_limit_hz (divider_limit_hz)
    );

    model_checks checks (
        .rst_n          (rst_n),
        .cal            (cal),
        .lock           (lock),
        .code           (code),
        .sel            (sel),
        .clk_i          (clk_i),
        .clk_p          (clk_p),
        .vctrl          (vctrl),
        .ring_frequency (ring_frequency),
        .failures       (assertion_failures)
    );

    localparam logic [3:0] STARTUP = 4'd1;
    localparam logic [3:0] SEARCH  = 4'd2;
    localparam logic [3:0] BAND0   = 4'd3;
    localparam logic [3:0] RECOUNT = 4'd4;
    localparam logic [3:0] TRIM    = 4'd5;
    localparam logic [3:0] LOCKING = 4'd7;
    localparam logic [3:0] LOCKED  = 4'd8;
    localparam logic [3:0] STOPPED = 4'd9;
    localparam logic [3:0] LOST    = 4'd10;

    localparam logic [2:0] CTRL     = 3'd0;
    localparam logic [2:0] N_REG    = 3'd1;
    localparam logic [2:0] OUTDIV   = 3'd2;
    localparam logic [2:0] PHASE    = 3'd3;
    localparam logic [2:0] BAND_OVR = 3'd4;
    localparam logic [2:0] TRIM_OVR = 3'd5;
    localparam logic [2:0] STATUS   = 3'd6;
    localparam logic [2:0] RESULT   = 3'd7;

    wire [3:0] state = dut.sequence_control.state;

    // Checks are judged at the end against the listed misses. The simulator inlines every call
    // site, so the check itself only records.
    string only = "";
    int    failures = 0;
    int    listed_misses = 0;
    string misses [string];
    string check_names [$];
    string check_details [$];
    bit    check_results [$];

    task automatic check(bit ok, string name, string detail);
        check_names.push_back(name);
        check_results.push_back(ok);
        check_details.push_back(detail);
    endtask

    task automatic judge_checks();
        bit checked [string];
        foreach (check_names[k]) begin
            checked[check_names[k]] = 1'b1;
            if (!check_results[k] && misses.exists(check_names[k])) begin
                listed_misses++;
                $display("MISS %s: %s (listed: %s)", check_names[k], check_details[k], misses[check_names[k]]);
            end else if (!check_results[k]) begin
                failures++;
                $display("FAIL %s: %s", check_names[k], check_details[k]);
            end else if (misses.exists(check_names[k])) begin
                failures++;
                $display("FAIL %s: passes but is listed as a miss", check_names[k]);
            end
        end
        if (only == "")
            foreach (misses[name])
                if (!checked.exists(name)) begin
                    failures++;
                    $display("FAIL %s: listed as a miss but never run", name);
                end
        $display("checks run: %0d", check_names.size());
    endtask

    // one check name and its reason a line, # for comments
    task automatic read_misses(string file);
        int    fd;
        int    offset;
        string line;
        string name;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "cannot open the list of misses %s", file);
        while ($fgets(line, fd) != 0) begin
            while (line.len() > 0 && (line.getc(line.len() - 1) == "\n" || line.getc(line.len() - 1) == "\r"))
                line = line.substr(0, line.len() - 2);
            name = "";
            if ($sscanf(line, "%s", name) < 1 || name.len() == 0 || name.getc(0) == "#") continue;
            offset = 0;
            while (offset < line.len() && (line.getc(offset) == " " || line.getc(offset) == "\t")) offset++;
            offset += name.len();
            while (offset < line.len() && (line.getc(offset) == " " || line.getc(offset) == "\t")) offset++;
            if (offset >= line.len()) $fatal(1, "%s: %s is listed with no reason", file, name);
            misses[name] = line.substr(offset, line.len() - 1);
        end
        $fclose(fd);
    endtask

    // monitors
    int   visited [16];
    int   output_edges = 0;
    int   false_counts = 0;
    int   pfd_rst_violations = 0;
    logic measure_alignment = 1'b0;
    real  worst_alignment = 0.0;
    real  last_fb = -1.0e9;

    always @(posedge ref_clk) begin
        visited[state]++;
        if (state >= STARTUP && state <= TRIM && !pfd_rst) pfd_rst_violations++;
        if (state == LOCKED && dut.delta != 4'd1) false_counts++;
        if (measure_alignment && $realtime - last_fb < 10.0
            && $realtime - last_fb > worst_alignment)
            worst_alignment = $realtime - last_fb;
    end

    always @(posedge fb) begin
        last_fb = $realtime;
        if (measure_alignment && $realtime - ref_rise < 10.0
            && $realtime - ref_rise > worst_alignment)
            worst_alignment = $realtime - ref_rise;
    end

    always @(posedge clk_i or posedge clk_p) output_edges++;

    // first search cycle, and the start-up cycles of every sequence
    real search_start = -1.0;
    always @(posedge ref_clk)
        if (state == SEARCH && search_start < 0.0) search_start = $realtime;

    int lock_changes = 0;
    int lock_rises = 0;
    always @(lock)
        if (rst_n) begin
            lock_changes++;
            if (lock) lock_rises++;
        end

    // empty count windows, and any band tried faster than the fastest one that read empty
    int zero_windows = 0;
    int faster_after_stop = 0;
    int fastest_stopped = 16;
    always @(posedge ref_clk)
        if (state >= SEARCH && state <= RECOUNT) begin
            if (fastest_stopped < 16 && int'(band) < fastest_stopped) faster_after_stop++;
            if (dut.sequence_control.window_end && dut.sequence_control.count_sum == 0) begin
                zero_windows++;
                if (int'(band) < fastest_stopped) fastest_stopped = int'(band);
            end
        end

    // close: divider at N and every force off before the detector wakes, the pump code after
    int close_order_errors = 0;
    always @(negedge pfd_rst)
        if (rst_n && (cal || force_lo || force_mid || force_hi
                      || dut.sequence_control.ratio != dut.n_target)) close_order_errors++;
    always @(code)
        if (rst_n && code != 6'd27 && pfd_rst) close_order_errors++;

    // register access
    task automatic write_register(logic [2:0] address, logic [7:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read_register(logic [2:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1.0;
        data = reg_rdata;
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // One process reads every parameter file. The simulator builds a called function in full at
    // each call site, and the reader at sixteen sites was most of the testbench's compile time.
    string load_file;
    string load_problem;
    int    load_requests = 0;
    int    load_done = 0;

    initial forever begin
        wait (load_requests != load_done);
        load_problem = model_params::load(load_file, 0);
        load_done++;
    end

    task automatic load_corner(string file);
        load_file = file;
        load_requests++;
        wait (load_done == load_requests);
        if (load_problem != "") begin
            $display("ERROR: %s", load_problem);
            $fatal(1, "parameters not read");
        end
        model_params::sample_delay = 1.0e-9;
    endtask

    // reset, then enable and N
    real start_time = 0.0;

    task automatic start(int target, logic [7:0] control, int band_override = 0,
                         int trim_override = 27);
        rst_n       = 1'b0;
        loop_hold   = 1'b0;
        ring_scale  = 1.0;
        ring_pull   = 0.0;
        ring_hold_hz = 0.0;
        ring_top_hz = 0.0;
        divider_limit_hz = 0.0;
        jitter_ns   = 0.0;
        fastest_stopped = 16;
        zero_windows = 0;
        search_start = -1.0;
        faster_after_stop = 0;
        model_reset = 1'b1;
        #50.0;
        model_reset = 1'b0;
        #50.0;
        foreach (visited[k]) visited[k] = 0;
        output_edges = 0;
        start_time = $realtime;
        rst_n = 1'b1;
        write_register(BAND_OVR, 8'(band_override));
        write_register(TRIM_OVR, 8'(trim_override));
        write_register(CTRL, control);
        write_register(N_REG, 8'(target));
    endtask

    task automatic wait_lock(real limit_us, output logic found);
        real deadline;
        deadline = $realtime + limit_us * 1000.0;
        found = 1'b0;
        while ($realtime < deadline && !found && state != STOPPED) begin
            @(posedge ref_clk);
            found = lock;
        end
    endtask

    function automatic real mean_vctrl_sample();
        return vctrl;
    endfunction

    task automatic mean_vctrl(int count, output real mean);
        mean = 0.0;
        repeat (count) begin
            @(posedge ref_clk);
            mean += vctrl;
        end
        mean /= count;
    endtask

    // rising edges of clk_i, for the output period
    real clk_i_rises [$];
    always @(posedge clk_i) begin
        clk_i_rises.push_back($realtime);
        if (clk_i_rises.size() > 4) void'(clk_i_rises.pop_front());
    end

    real shifted_rise = 0.0;
    always @(posedge analog.shifted) shifted_rise = $realtime;

    // cases
    string cases_dir;

    task automatic cold_starts(string corner);
        logic found;
        real  vmean;
        real  lock_time;
        real  span;
        real  kvco_model;
        real  kvco_estimate;
        real  error;
        real  wait_min = 1.0e9;
        real  wait_max = 0.0;
        int   difference;

        // The narrowest phase window (0.6 ns sampling against the longest detector reset) goes
        // with ss and the widest with ff, which is harder than either corner's own pairing.
        load_corner({cases_dir, "/model_", corner, ".params"});
        if (corner == "ss") model_params::sample_delay = 0.6e-9;
        if (corner == "ff") model_params::sample_delay = 1.3e-9;
        span = model_params::force_hi - model_params::force_lo;
        for (int target = 10; target <= 20; target++) begin
            start(target, 8'h01);
            wait_lock(40.0, found);
            lock_time = $realtime;
            if (search_start - start_time < wait_min) wait_min = search_start - start_time;
            if (search_start - start_time > wait_max) wait_max = search_start - start_time;
            check(found, $sformatf("coldstart_%s_n%0d_lock", corner, target), "no lock within 40 us");
            mean_vctrl(100, vmean);
            check(vmean >= 0.50 && vmean <= 1.20,
                  $sformatf("coldstart_%s_n%0d_vctrl", corner, target),
                  $sformatf("locked vctrl %0.3f V outside 0.50 to 1.20 V", vmean));
            difference = int'(dut.sequence_control.count_hi) - int'(dut.sequence_control.count_lo);
            kvco_estimate = difference * 50.0e6 * 8.0 / 128.0 / span;
            kvco_model = (model_params::table_frequency(0, int'(band), model_params::force_hi)
                        - model_params::table_frequency(0, int'(band), model_params::force_lo)) / span;
            error = (kvco_estimate / kvco_model - 1.0) * 100.0;
            check(error >= -8.0 && error <= 8.0,
                  $sformatf("coldstart_%s_n%0d_kvco", corner, target),
                  $sformatf("trim's Kvco %0.1f MHz/V against the ring's %0.1f MHz/V",
                            kvco_estimate / 1.0e6, kvco_model / 1.0e6));
            $display("coldstart %s N %0d: lock %0.2f us, band %0d, code %0d, vctrl %0.3f V, Kvco error %0.1f %%",
                     corner, target, (lock_time - start_time) / 1000.0, band, code, vmean, error);
        end

        // 250 cycles from reset to the end of the first start-up, the search a cycle later
        check(wait_min >= 5000.0 && wait_max <= 5040.0, {"coldstart_", corner, "_power_up_wait"},
              $sformatf("search %0.3f to %0.3f us after reset", wait_min / 1000.0, wait_max / 1000.0));
    endtask

    task automatic unreachable_target();
        logic       found;
        logic [7:0] status;

        load_corner({cases_dir, "/model_tt.params"});
        start(20, 8'h01);
        ring_scale = 0.6;
        wait_lock(40.0, found);
        cycles(250);
        read_register(STATUS, status);
        check(state == STOPPED, "unreachable_stops", $sformatf("state %0d, not stopped", state));
        check(status[2], "unreachable_flag", "unreachable not set");
        check(!found && !lock, "unreachable_no_lock", "locked although no band reaches the target");
        check(output_edges == 0, "unreachable_outputs_low",
              $sformatf("%0d output edges", output_edges));
    endtask

    task automatic slow_ring();
        logic found;
        real  vmean;

        load_corner({cases_dir, "/model_tt.params"});
        start(20, 8'h01);
        ring_scale = 0.72;
        wait_lock(40.0, found);
        check(found, "slow_ring_n20_lock", "no lock with band 0 about 5 % short at vmid");
        mean_vctrl(100, vmean);
        check(vmean >= 0.50 && vmean <= 1.20, "slow_ring_n20_vctrl",
              $sformatf("locked vctrl %0.3f V", vmean));
        check(band == 4'd0, "slow_ring_n20_band", $sformatf("band %0d, not 0", band));
    endtask

    task automatic failed_trim();
        logic       found;
        logic [7:0] status;
        logic [7:0] result;

        load_corner({cases_dir, "/model_flat.params"});
        start(16, 8'h01);
        while (state != LOCKING && state != LOCKED && state != STOPPED
               && $realtime < start_time + 40000.0)
            @(posedge ref_clk);
        read_register(STATUS, status);
        write_register(CTRL, 8'h21);
        read_register(RESULT, result);
        write_register(CTRL, 8'h01);
        check(status[3], "trim_fail_flag",
              $sformatf("trim_fail not set with a 2 %% ring (counts %0d and %0d, state %0d)",
                        dut.sequence_control.count_lo, dut.sequence_control.count_hi, state));
        check(result == 8'd27, "trim_fail_keeps_code", $sformatf("pump code %0d, not 27", result));
        load_corner({cases_dir, "/model_tt.params"});
    endtask

    task automatic pulls();
        logic       found;
        logic [7:0] status;
        int         waited;
        int         restarts;

        load_corner({cases_dir, "/model_tt.params"});

        // 0.5 % with the loop closed: tracked, lock held
        start(16, 8'h11);
        wait_lock(40.0, found);
        ring_pull = 0.005;
        cycles(3000);
        read_register(STATUS, status);
        check(found && lock && !status[1], "pull_0p5_closed_held",
              $sformatf("lock %0d, lost %0d after a 0.5 %% pull the loop can follow", lock, status[1]));

        // 0.5 % with the loop held: the phase leaves the 0.78 ns window after 8 cycles
        start(16, 8'h01);
        wait_lock(40.0, found);
        loop_hold = 1'b1;
        ring_pull = 0.005;
        waited = 0;
        while (lock && waited < 1000) begin
            @(posedge ref_clk);
            waited++;
        end
        read_register(STATUS, status);
        $display("pull 0.5 %% with the loop held: loss after %0d cycles", waited);
        check(waited >= 6 && waited <= 20, "pull_0p5_open_loss_time",
              $sformatf("loss after %0d cycles, expected 6 to 20", waited));
        check(status[1] && !status[0], "pull_0p5_open_sticky", $sformatf("status %02h", status));
        cycles(20);
        check(state == LOST && !cal && en_i && en_p, "pull_0p5_open_no_restart",
              $sformatf("state %0d, en_i %0d without relock_en", state, en_i));
        loop_hold = 1'b0;
        ring_pull = 0.0;
        write_register(CTRL, 8'h03);
        wait_lock(40.0, found);
        check(found, "pull_0p5_open_restart_relocks", "no lock after a restart from the lost state");

        // 2 % with the loop held: loss within a few cycles, restart, relock
        start(16, 8'h11);
        wait_lock(40.0, found);
        loop_hold = 1'b1;
        ring_pull = 0.02;
        waited = 0;
        while (lock && waited < 1000) begin
            @(posedge ref_clk);
            waited++;
        end
        $display("pull 2 %% with the loop held: loss after %0d cycles", waited);
        check(waited >= 3 && waited <= 12, "pull_2_loss_time",
              $sformatf("loss after %0d cycles, expected 3 to 12", waited));
        cycles(3);
        check(state == STARTUP && cal, "pull_2_restart", $sformatf("state %0d after loss", state));
        loop_hold = 1'b0;
        restarts = visited[STARTUP];
        wait_lock(40.0, found);
        check(visited[STARTUP] - restarts == 45, "pull_2_restart_keeps_48",
              $sformatf("%0d start-up cycles after the first 3", visited[STARTUP] - restarts));
        read_register(STATUS, status);
        check(found, "pull_2_relock", "no relock with relock_en");
        check(status[1], "pull_2_sticky", "lost not kept after relock");
        write_register(STATUS, 8'h02);
        read_register(STATUS, status);
        check(!status[1], "lost_clears", "lost still set after writing 1");
        ring_pull = 0.0;
    endtask

    // at the narrowest phase window, 0.6 ns sampling against a 282 ps reset, where jitter is
    // likeliest to raise a false phase error
    task automatic aligned_edges();
        logic       found;
        logic [7:0] status;

        load_corner({cases_dir, "/model_tt.params"});
        model_params::sample_delay = 0.6e-9;
        model_params::pfd_reset = 282.0e-12;
        start(16, 8'h01);
        wait_lock(40.0, found);
        cycles(200);
        jitter_ns = 0.04;
        false_counts = 0;
        worst_alignment = 0.0;
        measure_alignment = 1'b1;
        cycles(2000);
        measure_alignment = 1'b0;
        read_register(STATUS, status);
        check(worst_alignment < 0.1, "fb_aligned_within_100ps",
              $sformatf("fb and ref %0.1f ps apart", worst_alignment * 1000.0));
        check(false_counts == 0, "fb_aligned_no_false_counts",
              $sformatf("%0d cycles read other than one fb edge", false_counts));
        check(lock && !status[1], "fb_aligned_lock_held", $sformatf("lock %0d, lost %0d", lock, status[1]));
        check(!status[5], "fb_aligned_no_timeout", "lock_timeout set although locked");
        jitter_ns = 0.0;
    endtask

    task automatic overrides();
        logic       found;
        logic [7:0] value;
        logic [7:0] status;
        logic [7:0] result;

        load_corner({cases_dir, "/model_tt.params"});

        start(16, 8'h0d, 6, 20);
        wait_lock(40.0, found);
        check(found && band == 4'd6 && code == 6'd20, "override_both",
              $sformatf("lock %0d, band %0d, code %0d", found, band, code));
        check(visited[SEARCH] + visited[BAND0] + visited[RECOUNT] + visited[TRIM] == 0,
              "override_both_skips", "search or trim ran under both overrides");

        start(16, 8'h05, 6);
        wait_lock(40.0, found);
        check(found && band == 4'd6, "override_band", $sformatf("lock %0d, band %0d", found, band));
        check(visited[SEARCH] + visited[BAND0] + visited[RECOUNT] == 0 && visited[TRIM] > 0,
              "override_band_skips", "search ran, or trim did not, under the band override");

        start(16, 8'h09, 0, 22);
        wait_lock(40.0, found);
        check(found && code == 6'd22, "override_trim", $sformatf("lock %0d, code %0d", found, code));
        check(visited[TRIM] == 0 && visited[SEARCH] > 0, "override_trim_skips",
              "trim ran, or search did not, under the trim override");

        // trim overrides above the cap and above the trim's own range
        write_register(TRIM_OVR, 8'd51);
        read_register(TRIM_OVR, value);
        read_register(STATUS, status);
        check(value == 8'd22 && status[4], "override_trim_above_range",
              $sformatf("trim_ovr %0d, bad_write %0d", value, status[4]));
        write_register(STATUS, 8'h10);
        write_register(TRIM_OVR, 8'd38);
        read_register(TRIM_OVR, value);
        read_register(STATUS, status);
        check(value == 8'd22 && status[4], "override_trim_above_cap",
              $sformatf("trim_ovr %0d, bad_write %0d", value, status[4]));
        write_register(STATUS, 8'h10);
        write_register(TRIM_OVR, 8'd37);
        read_register(TRIM_OVR, value);
        read_register(STATUS, status);
        check(value == 8'd37 && !status[4], "override_trim_top_of_range",
              $sformatf("trim_ovr %0d, bad_write %0d", value, status[4]));
        write_register(CTRL, 8'h21);
        read_register(RESULT, result);
        write_register(CTRL, 8'h01);
        check(result == 8'd22, "override_trim_not_applied_until_restart",
              $sformatf("pump code %0d", result));
    endtask

    task automatic output_divide();
        logic found;
        real  period;
        real  expected;
        int   factor [3] = '{4, 8, 2};
        int   restarts;

        load_corner({cases_dir, "/model_tt.params"});
        start(16, 8'h01);
        wait_lock(40.0, found);
        cycles(50);
        restarts = visited[STARTUP];
        for (int k = 0; k < 3; k++) begin
            write_register(OUTDIV, 8'(k == 2 ? 1 : k + 2));
            cycles(2);
            #1.0;
            check(!en_i && !en_p, $sformatf("outdiv_%0d_gated", factor[k]), "outputs not gated");
            cycles(30);
            check(en_i && en_p, $sformatf("outdiv_%0d_released", factor[k]), "outputs not released");
            check(lock && state == LOCKED && visited[STARTUP] == restarts,
                  $sformatf("outdiv_%0d_no_relock", factor[k]), "loop restarted or lost lock");
            period = clk_i_rises[3] - clk_i_rises[2];
            expected = factor[k] / ring_frequency * 1.0e9;
            check(period > 0.98 * expected && period < 1.02 * expected,
                  $sformatf("outdiv_%0d_period", factor[k]),
                  $sformatf("clk_i period %0.3f ns, expected %0.3f ns", period, expected));
        end
    endtask

    // 16 writes, each landing at a different point of the shifted clock's period
    task automatic phase_steps(int divide_code, string name);
        logic found;
        int   targets [16] = '{1, 0, 31, 5, 4, 16, 15, 8, 9, 24, 23, 2, 30, 12, 13, 0};
        real  expected;
        real  measured;
        real  spread_min;
        real  spread_max;
        real  fraction;
        int   worst_code;
        real  worst_error;
        bit   [15:0] sixteenths;

        load_corner({cases_dir, "/model_tt.params"});
        start(17, 8'h01);
        wait_lock(40.0, found);
        write_register(OUTDIV, 8'(divide_code));
        cycles(40);
        spread_min = 1.0;
        spread_max = 0.0;
        worst_error = 0.0;
        worst_code = 0;
        sixteenths = '0;
        for (int k = 0; k < 16; k++) begin
            cycles(1 + k % 8);
            fraction = ($realtime - shifted_rise) / analog.interp.period;
            if (fraction < spread_min) spread_min = fraction;
            if (fraction > spread_max) spread_max = fraction;
            sixteenths[int'($floor(fraction * 16.0)) % 16] = 1'b1;
            write_register(PHASE, 8'(targets[k]));
            cycles(160);
            check(dut.stepper.current == 5'(targets[k]), $sformatf("phase_%s_reaches_%0d", name, targets[k]),
                  $sformatf("stepper at %0d", dut.stepper.current));

            // shifted edge against I, in codes
            @(posedge analog.i_clk);
            expected = $realtime;
            @(posedge analog.shifted);
            measured = ($realtime - expected) / analog.interp.period * 32.0;
            if (measured > 31.5) measured -= 32.0;
            if (measured - targets[k] > worst_error || targets[k] - measured > worst_error) begin
                worst_error = (measured > targets[k]) ? measured - targets[k] : targets[k] - measured;
                worst_code = targets[k];
            end
        end
        check(worst_error < 0.25, $sformatf("phase_%s_position", name),
              $sformatf("code %0d off by %0.2f codes", worst_code, worst_error));
        check($countones(sixteenths) >= 8, $sformatf("phase_%s_spread", name),
              $sformatf("writes fell in %0d sixteenths of the period", $countones(sixteenths)));
        check(checks.shortest_fraction >= 0.45, $sformatf("phase_%s_shortest_pulse", name),
              $sformatf("shortest pulse %0.3f of a period", checks.shortest_fraction));
        $display("phase %s: writes from %0.2f to %0.2f of a period after the shifted edge, in %0d sixteenths, shortest pulse %0.3f of a period",
                 name, spread_min, spread_max, $countones(sixteenths), checks.shortest_fraction);
    endtask

    task automatic bad_writes();
        logic       found;
        logic [7:0] previous;
        logic [7:0] readback;
        logic [7:0] status;
        logic [2:0] address [15] = '{N_REG, N_REG, OUTDIV, OUTDIV, PHASE, BAND_OVR, TRIM_OVR,
                                     STATUS, RESULT, CTRL, BAND_OVR, TRIM_OVR, RESULT, TRIM_OVR,
                                     TRIM_OVR};
        logic [7:0] data [15]    = '{8'd9, 8'd21, 8'd0, 8'd4, 8'd32, 8'd16, 8'd51,
                                     8'h40, 8'h00, 8'h81, 8'd32, 8'd64, 8'd64, 8'h0f, 8'h2f};
        string      label [15]   = '{"n_low", "n_high", "outdiv_0", "outdiv_4", "phase_32",
                                     "band_ovr_16", "trim_ovr_51", "status_bit6", "result",
                                     "ctrl_bit7", "table_entry_32", "table_wi_64", "table_wq_64",
                                     "table_weak_wi", "table_weak_negative_wi"};
        int         restarts;

        load_corner({cases_dir, "/model_tt.params"});
        start(16, 8'h01);
        wait_lock(40.0, found);
        restarts = visited[STARTUP];
        // entry 0 holds wi 31 and wq 0, so a wi under 16 either way would leave no weight to swing
        for (int k = 0; k < 15; k++) begin
            if (k == 10) write_register(CTRL, 8'h41);
            read_register(address[k], previous);
            write_register(address[k], data[k]);
            read_register(address[k], readback);
            read_register(STATUS, status);
            check(readback == previous || address[k] == STATUS,
                  {"bad_write_", label[k], "_kept"}, $sformatf("read %02h, was %02h", readback, previous));
            check(status[4], {"bad_write_", label[k], "_flag"}, "bad_write not set");
            check(lock && visited[STARTUP] == restarts && en_i,
                  {"bad_write_", label[k], "_nothing_else"}, "lock, sequence or outputs moved");
            write_register(STATUS, 8'h10);
            read_register(STATUS, status);
            check(!status[4], {"bad_write_", label[k], "_clears"}, "bad_write not cleared by writing 1");
        end
        write_register(CTRL, 8'h01);

        // a legal N write restarts
        write_register(N_REG, 8'd12);
        cycles(3);
        check(state == STARTUP && !en_i && !en_p, "n_write_restarts",
              $sformatf("state %0d, en_i %0d", state, en_i));
        wait_lock(40.0, found);
        check(found && n == 5'b01100, "n_write_relocks", $sformatf("lock %0d, n pins %b", found, n));
    endtask

    task automatic table_access();
        logic [7:0] value;
        int         reset_i [6] = '{31, 30, 29, 26, 22, 0};
        int         reset_q [6] = '{0, 6, 12, 17, 22, 31};
        int         entry [6]   = '{0, 1, 2, 3, 4, 8};

        start(16, 8'h00);
        write_register(CTRL, 8'h41);
        for (int k = 0; k < 6; k++) begin
            write_register(BAND_OVR, 8'(entry[k]));
            read_register(TRIM_OVR, value);
            check(value == 8'(reset_i[k]), $sformatf("table_reset_%0d_wi", entry[k]), $sformatf("wi %02h", value));
            read_register(RESULT, value);
            check(value == 8'(reset_q[k]), $sformatf("table_reset_%0d_wq", entry[k]), $sformatf("wq %02h", value));
        end
        write_register(BAND_OVR, 8'd16);
        read_register(TRIM_OVR, value);
        check(value == 8'h3f, "table_reset_16_wi", $sformatf("wi %02h", value));
        write_register(BAND_OVR, 8'd5);
        write_register(TRIM_OVR, 8'h12);
        write_register(RESULT, 8'h2a);
        read_register(TRIM_OVR, value);
        check(value == 8'h12, "table_write_wi", $sformatf("wi %02h", value));
        read_register(RESULT, value);
        check(value == 8'h2a, "table_write_wq", $sformatf("wq %02h", value));
        write_register(CTRL, 8'h01);
    endtask

    // Shifts the reference so that fb sits phase_ns behind it (ahead when negative). The
    // shift can take effect a cycle late, which moves a held ring of 0.2 % by 40 ps.
    task automatic set_phase(real phase_ns);
        real phase;
        @(negedge ref_clk);
        phase = last_fb - ref_rise;
        if (phase > 10.0) phase -= 20.0;
        if (phase < -10.0) phase += 20.0;
        shift_ns += phase - phase_ns;
    endtask

    function automatic string decimal(real value);
        string text = $sformatf("%0.1f", value < 0.0 ? -value : value);
        foreach (text[k]) if (text[k] == ".") text[k] = "p";
        if (value < 0.0) text = {"m", text};
        return text;
    endfunction

    // A ring held off its N = 16 target, set after lock or 16 cycles into locking, at the widest
    // phase window: 1.3 ns sampling and the shortest detector reset, 159 ps.
    task automatic held_case(real error, bit relock, bit while_locking, real phase_ns);
        logic [7:0] status;
        logic       found;
        string      name;
        int         changes;
        int         rises;
        int         restarts;
        int         edges;
        int         waited;
        int         loss_limit;
        real        window_ns;

        name = "held_";
        if (error > 0.0) name = {name, "fast", decimal(100.0 * error)};
        else             name = {name, "slow", decimal(-100.0 * error)};
        if (while_locking) name = {name, "_locking"};
        else               name = {name, "_locked"};
        if (relock) name = {name, "_relockon"};
        else        name = {name, "_relockoff"};
        if (while_locking) name = {name, "_at", decimal(phase_ns)};

        start(16, relock ? 8'h1d : 8'h0d, 6, 26);
        model_params::pfd_reset = 159.0e-12;
        model_params::sample_delay = 1.3e-9;
        window_ns = 1.3 - 0.159;

        if (!while_locking) begin
            wait_lock(40.0, found);
            check(found, {name, "_first_lock"}, "no lock before the error");
            cycles(20);
            ring_hold_hz = 800.0e6 * (1.0 + error);
            changes = lock_changes;
            rises = lock_rises;
            restarts = visited[STARTUP];
            waited = 0;
            while (lock && waited < 2000) begin
                @(posedge ref_clk);
                waited++;
            end

            // out of the window, two synchroniser flops and four cycles running
            loss_limit = int'(window_ns / (20.0 * (error > 0.0 ? error : -error))) + 10;
            check(!lock && waited <= loss_limit, {name, "_loss"},
                  $sformatf("lock %0d after %0d cycles, loss expected within %0d", lock, waited, loss_limit));
            // with relock, 300 cycles of locking after the restart's 99
            cycles(relock ? 450 : 300);
            read_register(STATUS, status);
            check(lock_rises == rises && lock_changes - changes == 1, {name, "_one_change"},
                  $sformatf("lock changed %0d times and rose %0d times", lock_changes - changes,
                            lock_rises - rises));
            check(status[1], {name, "_lost_flag"}, "lost not set");
            if (relock)
                check(visited[STARTUP] > restarts && state == LOCKING && !en_i && !en_p, {name, "_restarts"},
                      $sformatf("restarts %0d, state %0d, en_i %0d", visited[STARTUP] - restarts, state, en_i));
            else
                check(state == LOST && en_i && en_p, {name, "_outputs_stay_open"},
                      $sformatf("state %0d, en_i %0d, en_p %0d", state, en_i, en_p));
        end else begin
            while (state != LOCKING && $realtime < start_time + 40000.0) @(posedge ref_clk);
            cycles(16);
            ring_hold_hz = 800.0e6 * (1.0 + error);
            set_phase(phase_ns);
            rises = lock_rises;
            edges = output_edges;
            restarts = visited[STARTUP];
            // without relock 300 cycles hold every window pass of a start at the window's edge
            cycles(relock ? 1300 : 300);
            read_register(STATUS, status);
            check(lock_rises == rises && edges == output_edges, {name, "_never_locks"},
                  $sformatf("lock rose %0d times, %0d output edges", lock_rises - rises,
                            output_edges - edges));
            if (relock)
                check(status[5] && visited[STARTUP] > restarts, {name, "_times_out_and_restarts"},
                      $sformatf("lock_timeout %0d, restarts %0d", status[5], visited[STARTUP] - restarts));
            else
                check(state == LOCKING, {name, "_waits"}, $sformatf("state %0d", state));
        end
    endtask

    // Every error both ways, after lock and while locking, with relock off and on. While locking
    // the two smallest errors start from four phases with relock off, and every other case from
    // the phase that enters the window (fb late for a fast ring). One call site keeps the build short.
    task automatic held_errors();
        real errors [6] = '{0.001, 0.002, 0.003, 0.005, 0.007, 0.010};
        real phases [4] = '{1.2, 0.4, -0.4, -1.2};
        real error;
        bit  relock;
        int  count;

        load_corner({cases_dir, "/model_tt.params"});
        for (int k = 0; k < 24; k++) begin
            error = errors[k / 4] * ((k % 2 == 0) ? 1.0 : -1.0);
            relock = k % 4 >= 2;
            count = (k < 8 && !relock) ? 4 : 1;
            for (int p = 0; p <= count; p++)
                held_case(error, relock, p > 0,
                          count == 4 ? phases[(p + 3) % 4] : (error > 0.0 ? 1.2 : -1.2));
        end
        load_corner({cases_dir, "/model_tt.params"});
    endtask

    // band 6 capped 0.5 % under 800 MHz: no lock, and the time-out 1024 cycles after close
    task automatic short_band();
        logic [7:0] status;
        string      name;
        int         waited;
        int         restarts;
        int         rises;

        load_corner({cases_dir, "/model_tt.params"});
        for (int relock = 0; relock < 2; relock++) begin
            name = "short_band_relockoff";
            if (relock) name = "short_band_relockon";
            start(16, relock ? 8'h15 : 8'h05, 6);
            ring_top_hz = 800.0e6 * 0.995;
            rises = lock_rises;
            while (state != LOCKING && $realtime < start_time + 40000.0) @(posedge ref_clk);
            restarts = visited[STARTUP];
            waited = 0;
            while (!dut.registers.lock_timeout && waited < 1200) begin
                @(posedge ref_clk);
                waited++;
            end
            check(waited >= 1023 && waited <= 1027, {name, "_timeout_time"},
                  $sformatf("lock_timeout %0d cycles after close", waited));
            cycles(relock ? 600 : 200);
            read_register(STATUS, status);
            check(lock_rises == rises && output_edges == 0 && status[5], {name, "_never_locks"},
                  $sformatf("lock rose %0d times, %0d output edges, lock_timeout %0d",
                            lock_rises - rises, output_edges, status[5]));
            if (relock)
                check(visited[STARTUP] > restarts, {name, "_restarts"}, "no restart after the time-out");
            else
                check(state == LOCKING, {name, "_waits"}, $sformatf("state %0d", state));
            write_register(STATUS, 8'h20);
            read_register(STATUS, status);
            check(!status[5] || relock, {name, "_timeout_clears"}, "lock_timeout still set after writing 1");
        end
    endtask

    // A divider that stops above a set ring frequency. At tt band 2 and faster stop during the
    // search for N = 20; at ss band 0 stops in its own count for N = 19.
    task automatic stopped_divider();
        string corner [2]   = '{"tt", "ss"};
        int    target [2]   = '{20, 19};
        real   limit [2]    = '{1.1e9, 0.98e9};
        int    expected [2] = '{3, 1};
        logic  found;
        string name;

        for (int k = 0; k < 2; k++) begin
            name = {"stopped_divider_", corner[k]};
            load_corner({cases_dir, "/model_", corner[k], ".params"});
            start(target[k], 8'h01);
            divider_limit_hz = limit[k];
            wait_lock(40.0, found);
            check(zero_windows > 0, {name, "_empty_windows"}, "no empty window, so the case tests nothing");
            check(faster_after_stop == 0, {name, "_never_faster"},
                  $sformatf("%0d cycles on a band faster than band %0d, which read empty",
                            faster_after_stop, fastest_stopped));
            check(found && band == 4'(expected[k]) && !dut.sequence_control.unreachable, {name, "_lands"},
                  $sformatf("lock %0d on band %0d (expected %0d), unreachable %0d", found, band,
                            expected[k], dut.sequence_control.unreachable));
            $display("stopped divider %s N %0d: %0d empty windows, fastest empty band %0d, lock on band %0d",
                     corner[k], target[k], zero_windows, fastest_stopped, band);
        end
    endtask


    // +only=NAME or a comma-separated list of names
    function automatic bit selected(string name);
        string list;
        if (only == "") return 1;
        list = {",", only, ","};
        for (int k = 0; k + name.len() + 2 <= list.len(); k++)
            if (list.substr(k, k + name.len() + 1) == {",", name, ","}) return 1;
        return 0;
    endfunction

    string corners [3]      = '{"tt", "ss", "ff"};
    string divides [2]      = '{"divide8", "divide2"};
    int    divide_codes [2] = '{3, 1};

    initial begin
        string misses_file;

        if (!$value$plusargs("cases=%s", cases_dir)) cases_dir = "tests/cases";
        if (!$value$plusargs("misses=%s", misses_file)) misses_file = "tb/misses";
        void'($value$plusargs("only=%s", only));
        read_misses(misses_file);

        // one call site each, which keeps the Verilator build short
        foreach (corners[k])
            if (selected({"coldstart_", corners[k]})) cold_starts(corners[k]);
        if (selected("unreachable_target")) unreachable_target();
        if (selected("slow_ring")) slow_ring();
        if (selected("failed_trim")) failed_trim();
        if (selected("pulls")) pulls();
        if (selected("aligned_edges")) aligned_edges();
        if (selected("overrides")) overrides();
        if (selected("output_divide")) output_divide();
        foreach (divides[k])
            if (selected({"phase_", divides[k]})) phase_steps(divide_codes[k], divides[k]);
        if (selected("bad_writes")) bad_writes();
        if (selected("table_access")) table_access();
        if (selected("held_errors")) held_errors();
        if (selected("short_band")) short_band();
        if (selected("stopped_divider")) stopped_divider();

        check(pfd_rst_violations == 0, "pfd_rst_held_until_close",
              $sformatf("%0d cycles with the detector free ahead of the loop closing", pfd_rst_violations));
        check(close_order_errors == 0, "close_order",
              $sformatf("%0d closes out of order", close_order_errors));
        check(assertion_failures == 0, "model_assertions",
              $sformatf("%0d model assertions failed", assertion_failures));
        judge_checks();
        $display("listed_misses = %0d", listed_misses);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
