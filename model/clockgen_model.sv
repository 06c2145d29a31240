// The analog clockgen in real numbers: detector with its phase-error sampler,
// pump, filter with its force switches, ring, feedback divider, output divide,
// interpolator and the two gated output buffers. The inputs after
// ring_frequency are testbench controls.

`timescale 1ns/1fs

module clockgen_model (
    input  logic       ref_clk,
    input  logic       cal,
    input  logic [3:0] band,
    input  logic [5:0] code,
    input  logic [4:0] n,
    input  logic       force_lo,
    input  logic       force_hi,
    input  logic       force_mid,
    input  logic [1:0] sel,
    input  logic       en_pre1,
    input  logic       en_pre2,
    input  logic [1:0] load,
    input  logic [5:0] wi,
    input  logic [5:0] wq,
    input  logic       en_i,
    input  logic       en_p,
    input  logic       pfd_rst,
    output logic       clk_i,
    output logic       clk_p,
    output logic       fb,
    output logic       pe_up,
    output logic       pe_dn,
    output logic       load_clk,
    output real        vctrl,
    output real        ring_frequency,

    input  logic       model_reset,
    input  real        initial_v,
    input  logic       loop_hold,
    input  real        ring_blend,
    input  real        ring_scale,
    input  real        ring_pull,
    input  real        ring_hold_hz,
    input  real        ring_top_hz,
    input  real        divider_limit_hz
);

    logic up;
    logic dn;
    real  charge;
    real  current;
    real  since;
    logic force_active;
    real  force_level;
    real  vplate;
    real  vtune;
    logic ck;
    logic i_clk;
    logic q_clk;
    logic shifted;

    detector pfd (
        .ref_clk (ref_clk),
        .fb      (fb),
        .rst     (pfd_rst),
        .up      (up),
        .dn      (dn)
    );

    phase_sampler pesample (
        .ref_clk (ref_clk),
        .fb      (fb),
        .up      (up),
        .dn      (dn),
        .pe_up   (pe_up),
        .pe_dn   (pe_dn)
    );

    pump cp (
        .up      (up),
        .dn      (dn),
        .code    (code),
        .charge  (charge),
        .current (current),
        .since   (since)
    );

    force_switches force_sw (
        .cal       (cal),
        .force_lo  (force_lo),
        .force_mid (force_mid),
        .force_hi  (force_hi),
        .active    (force_active),
        .level     (force_level)
    );

    loop_filter lpf (
        .reset        (model_reset),
        .hold         (loop_hold),
        .charge       (charge),
        .current      (current),
        .since        (since),
        .force_active (force_active),
        .force_level  (force_level),
        .initial_v    (initial_v),
        .vctrl        (vctrl),
        .vplate       (vplate),
        .vtune        (vtune)
    );

    ring vco (
        .band      (band),
        .vtune     (vtune),
        .blend     (ring_blend),
        .scale     (ring_scale),
        .pull      (ring_pull),
        .hold_hz   (ring_hold_hz),
        .top_hz    (ring_top_hz),
        .ck        (ck),
        .frequency (ring_frequency)
    );

    feedback_divider fbdiv (
        .ck        (ck),
        .n         (n),
        .frequency (ring_frequency),
        .limit_hz  (divider_limit_hz),
        .fb        (fb)
    );

    output_divider outdiv (
        .ck      (ck),
        .sel     (sel),
        .en_pre1 (en_pre1),
        .en_pre2 (en_pre2),
        .i_clk   (i_clk),
        .q_clk   (q_clk)
    );

    interpolator interp (
        .i_clk    (i_clk),
        .wi       (wi),
        .wq       (wq),
        .shifted  (shifted),
        .load_clk (load_clk)
    );

    output_buffer buf_i (
        .clk_in  (i_clk),
        .enable  (en_i),
        .clk_out (clk_i)
    );

    output_buffer buf_p (
        .clk_in  (shifted),
        .enable  (en_p),
        .clk_out (clk_p)
    );

endmodule
