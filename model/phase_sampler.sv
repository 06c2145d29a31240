// Phase-error samples of the pesample cell: up taken a delay after each
// reference edge, dn the same delay after each fb edge, each held as a level.

`timescale 1ns/1fs

module phase_sampler (
    input  logic ref_clk,
    input  logic fb,
    input  logic up,
    input  logic dn,
    output logic pe_up,
    output logic pe_dn
);

    initial begin
        pe_up = 1'b0;
        pe_dn = 1'b0;
    end

    always @(posedge ref_clk)
        fork
            begin
                #(model_params::sample_delay * 1.0e9);
                pe_up = up;
            end
        join_none

    always @(posedge fb)
        fork
            begin
                #(model_params::sample_delay * 1.0e9);
                pe_dn = dn;
            end
        join_none

endmodule
