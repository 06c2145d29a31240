// Output buffer with its glitch-free gate: a latch passes enable while the
// buffer's own clock is low, so only whole pulses leave.

`timescale 1ns/1fs

module output_buffer (
    input  logic clk_in,
    input  logic enable,
    output logic clk_out
);

    logic enabled = 1'b0;

    always @(clk_in or enable)
        if (!clk_in) enabled = enable;

    assign clk_out = clk_in && enabled;

endmodule
