// Assertions on the model around the logic. Each failure is printed with its
// time (the first ten of each kind) and counted. Nothing is judged while the
// logic is held in reset, which cuts the outputs asynchronously.

`timescale 1ns/1fs

module model_checks #(
    parameter int CODE_MAX = 50
) (
    input  logic       rst_n,
    input  logic       cal,
    input  logic       lock,
    input  logic [5:0] code,
    input  logic [1:0] sel,
    input  logic       clk_i,
    input  logic       clk_p,
    input  real        vctrl,
    input  real        ring_frequency,
    output int         failures
);

    int  vctrl_failures = 0;
    int  early_edges = 0;
    int  short_pulses = 0;
    int  code_failures = 0;
    int  silent_locks = 0;
    logic armed = 1'b0;
    real shortest_fraction = 1.0;

    assign failures = vctrl_failures + early_edges + short_pulses + code_failures + silent_locks;

    function automatic real output_period();
        real divide = sel[1] ? (sel[0] ? 8.0 : 4.0) : 2.0;
        return divide / ring_frequency * 1.0e9;
    endfunction

    // restart until lock, again at every restart and relock
    always @(posedge cal or negedge rst_n) armed = 1'b0;
    always @(posedge lock) armed = 1'b1;

    // both outputs within 2 us of every lock
    int resets = 0;
    int rises_i = 0;
    int rises_p = 0;

    always @(negedge rst_n) resets++;
    always @(posedge clk_i) rises_i++;
    always @(posedge clk_p) rises_p++;

    task automatic watch_outputs();
        int  resets_then = resets;
        int  rises_i_then = rises_i;
        int  rises_p_then = rises_p;
        real locked_at = $realtime;
        #2000.0;
        if (resets == resets_then && (rises_i == rises_i_then || rises_p == rises_p_then)) begin
            if (silent_locks < 10)
                $display("ASSERTION silent_lock at %0.3f us: lock with %0d clk_i and %0d clk_p edges in 2 us",
                         locked_at / 1000.0, rises_i - rises_i_then, rises_p - rises_p_then);
            silent_locks++;
        end
    endtask

    always @(posedge lock)
        fork
            watch_outputs();
        join_none

    // vctrl in the tuning window while locked, sampled every 10 ns
    initial forever begin
        #10.0;
        if (lock && (vctrl < 0.45 || vctrl > 1.25)) begin
            if (vctrl_failures < 10)
                $display("ASSERTION vctrl_window at %0.3f us: vctrl %0.4f V while locked",
                         $realtime / 1000.0, vctrl);
            vctrl_failures++;
        end
    end

    // pump code inside the trim's range
    always @(code)
        if (code > 6'(CODE_MAX)) begin
            if (code_failures < 10)
                $display("ASSERTION pump_code at %0.3f us: code %0d above %0d",
                         $realtime / 1000.0, code, CODE_MAX);
            code_failures++;
        end

    // output edges and pulse widths
    real last_i = -1.0;
    real last_p = -1.0;

    function automatic void report_early(string name);
        if (early_edges < 10)
            $display("ASSERTION early_edge at %0.3f us: %s rose before lock", $realtime / 1000.0, name);
        early_edges++;
    endfunction

    function automatic void check_width(string name, logic rising, real last);
        real width;
        if (!armed || last < 0.0) return;
        width = ($realtime - last) / output_period();
        if (width < shortest_fraction) shortest_fraction = width;
        if (width < 0.45) begin
            if (short_pulses < 10)
                $display("ASSERTION short_pulse at %0.3f us: %s %s for %0.3f of a period",
                         $realtime / 1000.0, name, rising ? "low" : "high", width);
            short_pulses++;
        end
    endfunction

    always @(clk_i) begin
        if (!rst_n) armed = 1'b0;
        else if (clk_i && !armed) report_early("clk_i");
        check_width("clk_i", clk_i, last_i);
        last_i = armed ? $realtime : -1.0;
    end

    always @(clk_p) begin
        if (!rst_n) armed = 1'b0;
        else if (clk_p && !armed) report_early("clk_p");
        check_width("clk_p", clk_p, last_p);
        last_p = armed ? $realtime : -1.0;
    end

endmodule
