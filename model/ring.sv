// Ring oscillator from the measured tuning points of every band, linear in
// vtune between points. blend moves from table 0 to table 1, scale and pull
// stretch the whole ring, top_hz caps it and hold_hz fixes it (testbench
// cases, off at 0).

`timescale 1ns/1fs

module ring (
    input  logic [3:0] band,
    input  real        vtune,
    input  real        blend,
    input  real        scale,
    input  real        pull,
    input  real        hold_hz,
    input  real        top_hz,
    output logic       ck,
    output real        frequency
);

    initial begin
        ck = 1'b0;
        frequency = 1.0e9;
        wait (model_params::version > 0);
        forever begin
            frequency = ((1.0 - blend) * model_params::table_frequency(0, int'(band), vtune)
                        + blend * model_params::table_frequency(1, int'(band), vtune))
                      * scale * (1.0 + pull);
            if (top_hz > 0.0 && frequency > top_hz) frequency = top_hz;
            if (hold_hz > 0.0) frequency = hold_hz;
            if (frequency < 1.0e6) frequency = 1.0e6;
            #(0.5e9 / frequency);
            ck = !ck;
        end
    end

endmodule
