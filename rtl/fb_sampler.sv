// Samples the fb Gray counter on the falling reference edge and gives the
// number of fb edges seen in each reference cycle. In lock fb rises with the
// reference, so the falling edge sits half a period away from any counter
// transition. A sample that does land on a transition reads the old or the
// new code, because only one bit moves, and the half cycle to the next rising
// edge lets a metastable flop resolve.

module fb_sampler (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] gray,
    output logic [3:0] delta
);

    logic [3:0] sample;
    logic [3:0] binary;
    logic [3:0] binary_last;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) sample <= '0;
        else        sample <= gray;

    assign binary = {sample[3], ^sample[3:2], ^sample[3:1], ^sample[3:0]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) binary_last <= '0;
        else        binary_last <= binary;

    assign delta = binary - binary_last;

endmodule
