// Output divide and output gates. The outputs open only when the sequencer
// allows it (from lock until the next restart). A new output divide closes
// both gates, waits for the output buffers to latch that on their own clocks,
// switches the pre-dividers, mux and edge load, lets the divider settle and
// opens the gates again, with no restart of the loop.

module output_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gate_open,
    input  logic [1:0] outdiv,
    input  logic       outdiv_written,
    output logic [1:0] sel,
    output logic       en_pre1,
    output logic       en_pre2,
    output logic [1:0] load,
    output logic       en_i,
    output logic       en_p
);

    // the slowest output (62.5 MHz) latches a closed gate within one reference cycle
    localparam int GATE_CYCLES   = 2;
    localparam int SETTLE_CYCLES = 4;

    logic [1:0] applied;
    logic       pending;
    logic [2:0] wait_count;
    logic       switching;

    assign sel     = applied;
    assign load    = applied;
    assign en_pre1 = applied >= 2'd2;
    assign en_pre2 = applied == 2'd3;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            applied    <= 2'd1;
            pending    <= 1'b0;
            wait_count <= '0;
            switching  <= 1'b0;
            en_i       <= 1'b0;
            en_p       <= 1'b0;
        end else begin
            if (outdiv_written) begin
                pending    <= 1'b1;
                switching  <= 1'b0;
                wait_count <= '0;
            end else if (pending) begin
                wait_count <= wait_count + 3'd1;
                if (!switching && wait_count == 3'(GATE_CYCLES - 1)) begin
                    applied    <= outdiv;
                    switching  <= 1'b1;
                    wait_count <= '0;
                end else if (switching && wait_count == 3'(SETTLE_CYCLES - 1)) begin
                    pending   <= 1'b0;
                    switching <= 1'b0;
                end
            end

            en_i <= gate_open && !pending && !outdiv_written;
            en_p <= gate_open && !pending && !outdiv_written;
        end

endmodule
