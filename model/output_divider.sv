// Output divide: two pre-dividers, the 3:1 mux (sel 00 and 01 the ring, 10
// the first pre-divider, 11 the second) and the I/Q stage, whose Q lags I by
// a quarter period.

`timescale 1ns/1fs

module output_divider (
    input  logic       ck,
    input  logic [1:0] sel,
    input  logic       en_pre1,
    input  logic       en_pre2,
    output logic       i_clk,
    output logic       q_clk
);

    logic pre1 = 1'b0;
    logic pre2 = 1'b0;
    logic mux;

    initial begin
        i_clk = 1'b0;
        q_clk = 1'b0;
    end

    always @(posedge ck)   if (en_pre1) pre1 <= !pre1;
    always @(posedge pre1) if (en_pre2) pre2 <= !pre2;

    assign mux = sel[1] ? (sel[0] ? pre2 : pre1) : ck;

    always @(posedge mux) i_clk <= !i_clk;
    always @(negedge mux) q_clk <= i_clk;

endmodule
