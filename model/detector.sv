// Tri-state phase detector. Both flops clear a measured reset delay after
// both are set, and rst holds them clear. As in the cell, each side keeps an
// arm latch that is set while its input is low and the flop is clear, so an
// edge seen while rst is held still sets the flop at the release if its input
// is high then, and an edge whose input has gone low again is forgotten.

`timescale 1ns/1fs

module detector (
    input  logic ref_clk,
    input  logic fb,
    input  logic rst,
    output logic up,
    output logic dn
);

    logic clear    = 1'b0;
    logic arm_ref  = 1'b1;
    logic arm_fb   = 1'b1;
    logic clr;
    logic clr_late = 1'b1;

    assign clr = rst || clear;

    // The release reads the inputs 1 fs late, so an input that falls at the
    // very instant of the release counts as low instead of racing it.
    always @(clr) begin
        #0.001;
        clr_late = clr;
    end

    // arm latches
    always @(negedge ref_clk or posedge up or negedge up)
        arm_ref <= !up && !ref_clk;

    always @(negedge fb or posedge dn or negedge dn)
        arm_fb <= !dn && !fb;

    // flops, set by an armed edge or by the release with an armed input high
    always @(posedge ref_clk or posedge clr or negedge clr_late)
        if (clr)                      up <= 1'b0;
        else if (ref_clk && arm_ref)  up <= 1'b1;

    always @(posedge fb or posedge clr or negedge clr_late)
        if (clr)                 dn <= 1'b0;
        else if (fb && arm_fb)   dn <= 1'b1;

    always @(posedge (up && dn)) begin
        #(model_params::pfd_reset * 1.0e9);
        clear = 1'b1;
        #0.001;
        clear = 1'b0;
    end

endmodule
