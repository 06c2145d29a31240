// Lock and loss of lock from the signed count error of every reference cycle
// (fb edges seen minus one) and the sampled phase error. Lock is declared
// after 128 cycles that each read exactly one fb edge with the phase error
// low. Once locked the accumulator is never cleared, so a steady frequency
// error walks it off however small the error of one window. Two counts either
// way, or four phase-error cycles running, is a loss.

module lock_detector (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic [3:0] delta,
    input  logic       phase_error,
    output logic       found,
    output logic       loss
);

    logic signed [5:0] error;
    logic signed [5:0] error_sum;
    logic signed [5:0] accumulated;
    logic        [6:0] run;
    logic        [1:0] phase_run;
    logic              locked;

    assign error     = $signed({2'b00, delta}) - 6'sd1;
    assign error_sum = accumulated + error;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            accumulated <= '0;
            run         <= '0;
            phase_run   <= '0;
            locked      <= 1'b0;
            found       <= 1'b0;
            loss        <= 1'b0;
        end else begin
            found <= 1'b0;
            loss  <= 1'b0;

            if (!active) begin
                accumulated <= '0;
                run         <= '0;
                phase_run   <= '0;
                locked      <= 1'b0;
            end else if (!locked) begin
                accumulated <= '0;
                phase_run   <= '0;
                if (error_sum != 0 || phase_error) begin
                    run <= '0;
                end else begin
                    run <= run + 7'd1;
                    if (run == 7'd127) begin
                        locked <= 1'b1;
                        found  <= 1'b1;
                    end
                end
            end else begin
                accumulated <= error_sum;
                phase_run   <= phase_error ? phase_run + 2'd1 : 2'd0;
                if (error_sum >= 6'sd2 || error_sum <= -6'sd2 || (phase_error && phase_run == 2'd3)) begin
                    locked      <= 1'b0;
                    loss        <= 1'b1;
                    accumulated <= '0;
                    run         <= '0;
                    phase_run   <= '0;
                end
            end
        end

endmodule
