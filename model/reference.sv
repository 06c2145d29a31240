// 50 MHz reference. A shift moves every edge from the next one on; jitter
// adds a fixed-seed uniform offset to each rising edge.

`timescale 1ns/1fs

module reference (
    input  real  shift_ns,
    input  real  jitter_ns,
    output logic ref_clk,
    output real  last_rise
);

    localparam real PERIOD = 20.0;

    real next_rise;
    real offset;
    int  seed = 7;

    initial begin
        ref_clk   = 1'b0;
        last_rise = 0.0;
        next_rise = PERIOD;
        forever begin
            offset = shift_ns;
            if (jitter_ns > 0.0)
                offset += jitter_ns * (2.0 * ($urandom(seed) % 1000000) / 1.0e6 - 1.0);
            seed++;
            if (next_rise + offset > $realtime) #(next_rise + offset - $realtime);
            ref_clk   = 1'b1;
            last_rise = $realtime;
            #(PERIOD / 2.0);
            ref_clk = 1'b0;
            next_rise += PERIOD;
        end
    end

endmodule
