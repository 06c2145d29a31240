// Tri-state phase detector. Both flops clear a measured reset delay after
// both are set, and rst holds them clear.

`timescale 1ns/1fs

module detector (
    input  logic ref_clk,
    input  logic fb,
    input  logic rst,
    output logic up,
    output logic dn
);

    logic clear = 1'b0;

    always @(posedge ref_clk or posedge rst or posedge clear)
        if (rst || clear) up <= 1'b0;
        else              up <= 1'b1;

    always @(posedge fb or posedge rst or posedge clear)
        if (rst || clear) dn <= 1'b0;
        else              dn <= 1'b1;

    always @(posedge (up && dn)) begin
        #(model_params::pfd_reset * 1.0e9);
        clear = 1'b1;
        #0.001;
        clear = 1'b0;
    end

endmodule
