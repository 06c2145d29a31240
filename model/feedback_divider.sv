// Feedback divider, N = 16 + n[3:0] with n4 high, 8 + n[2:0] with n4 low.
// The ratio is taken at the end of each cycle, and fb rises the measured
// divider delay after the ring edge that ends the cycle, for two ring cycles.
// Above limit_hz (a testbench case, off at 0) the divider stops and fb stays
// low, as a 2/3 chain does on a ring too fast for it.

`timescale 1ns/1fs

module feedback_divider (
    input  logic       ck,
    input  logic [4:0] n,
    input  real        frequency,
    input  real        limit_hz,
    output logic       fb
);

    int  count = 0;
    int  ratio = 8;
    real last_edge = 0.0;
    real period = 1.0;

    initial fb = 1'b0;

    always @(posedge ck) begin
        period    = $realtime - last_edge;
        last_edge = $realtime;
        if (limit_hz <= 0.0 || frequency <= limit_hz) count++;
        if (count >= ratio) begin
            count = 0;
            ratio = n[4] ? 16 + int'(n[3:0]) : 8 + int'(n[2:0]);
            fork
                begin
                    #(model_params::divider_delay * 1.0e9);
                    fb = 1'b1;
                    #(2.0 * period);
                    fb = 1'b0;
                end
            join_none
        end
    end

endmodule
