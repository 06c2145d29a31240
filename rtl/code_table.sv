// Interpolator code table, 32 entries of sign-magnitude wi and wq. The reset
// contents are 31 cos and 31 sin of k x 11.25 degrees, rounded; the register
// block can rewrite any entry.

module code_table (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] write_entry,
    input  logic       write_wi,
    input  logic       write_wq,
    input  logic [5:0] write_data,
    input  logic [4:0] read_entry,
    output logic [5:0] read_wi,
    output logic [5:0] read_wq,
    input  logic [4:0] step_entry,
    output logic [5:0] step_wi,
    output logic [5:0] step_wq
);

    // entries 0 to 31, sign first
    localparam logic [5:0] RESET_WI [32] = '{
        {1'b0, 5'd31}, {1'b0, 5'd30}, {1'b0, 5'd29}, {1'b0, 5'd26},
        {1'b0, 5'd22}, {1'b0, 5'd17}, {1'b0, 5'd12}, {1'b0, 5'd6},
        {1'b0, 5'd0}, {1'b1, 5'd6}, {1'b1, 5'd12}, {1'b1, 5'd17},
        {1'b1, 5'd22}, {1'b1, 5'd26}, {1'b1, 5'd29}, {1'b1, 5'd30},
        {1'b1, 5'd31}, {1'b1, 5'd30}, {1'b1, 5'd29}, {1'b1, 5'd26},
        {1'b1, 5'd22}, {1'b1, 5'd17}, {1'b1, 5'd12}, {1'b1, 5'd6},
        {1'b0, 5'd0}, {1'b0, 5'd6}, {1'b0, 5'd12}, {1'b0, 5'd17},
        {1'b0, 5'd22}, {1'b0, 5'd26}, {1'b0, 5'd29}, {1'b0, 5'd30}
    };
    localparam logic [5:0] RESET_WQ [32] = '{
        {1'b0, 5'd0}, {1'b0, 5'd6}, {1'b0, 5'd12}, {1'b0, 5'd17},
        {1'b0, 5'd22}, {1'b0, 5'd26}, {1'b0, 5'd29}, {1'b0, 5'd30},
        {1'b0, 5'd31}, {1'b0, 5'd30}, {1'b0, 5'd29}, {1'b0, 5'd26},
        {1'b0, 5'd22}, {1'b0, 5'd17}, {1'b0, 5'd12}, {1'b0, 5'd6},
        {1'b0, 5'd0}, {1'b1, 5'd6}, {1'b1, 5'd12}, {1'b1, 5'd17},
        {1'b1, 5'd22}, {1'b1, 5'd26}, {1'b1, 5'd29}, {1'b1, 5'd30},
        {1'b1, 5'd31}, {1'b1, 5'd30}, {1'b1, 5'd29}, {1'b1, 5'd26},
        {1'b1, 5'd22}, {1'b1, 5'd17}, {1'b1, 5'd12}, {1'b1, 5'd6}
    };

    logic [5:0] wi [32];
    logic [5:0] wq [32];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int k = 0; k < 32; k++) begin
                wi[k] <= RESET_WI[k];
                wq[k] <= RESET_WQ[k];
            end
        end else begin
            if (write_wi) wi[write_entry] <= write_data;
            if (write_wq) wq[write_entry] <= write_data;
        end

    assign read_wi = wi[read_entry];
    assign read_wq = wq[read_entry];
    assign step_wi = wi[step_entry];
    assign step_wq = wq[step_entry];

endmodule
