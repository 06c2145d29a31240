// Pump code from the gain trim's two counts. The loop gain Icp Kvco R / N is
// held at its nominal value (31 uA and 500 MHz/V at N = 16 on the 6.4 k
// filter), so the pump needs 294 N / d units of 0.73 uA, d being the count
// difference over 128 cycles at divide by 8. A restoring divider gives four
// times that in 18 cycles, and the units then map onto the mantissa, or onto
// the x3.17 range above 46 units.

module trim_calc #(
    parameter int CODE_MAX = 50
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  n,
    input  logic [10:0] count_lo,
    input  logic [10:0] count_hi,
    output logic        done,
    output logic        fail,
    output logic [5:0]  code
);

    localparam int DIVIDEND_BITS = 18;

    logic [11:0] difference;
    logic        too_small;
    logic [DIVIDEND_BITS-1:0] dividend;
    logic [14:0] divisor;
    logic [14:0] remainder;
    logic [15:0] trial;
    logic [DIVIDEND_BITS-1:0] quotient;
    logic [4:0]  step;
    logic        busy;

    // d below 16 counts, or negative, is no measurement
    assign difference = {1'b0, count_hi} - {1'b0, count_lo};
    assign too_small  = difference[11] || (difference[10:0] < 11'd16);

    assign trial = {remainder, dividend[DIVIDEND_BITS-1]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            step      <= '0;
            dividend  <= '0;
            divisor   <= '0;
            remainder <= '0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy      <= 1'b1;
                step      <= '0;
                dividend  <= DIVIDEND_BITS'(n) * DIVIDEND_BITS'(9410);
                divisor   <= {1'b0, difference[10:0], 3'b000};
                remainder <= '0;
                quotient  <= '0;
            end else if (busy) begin
                dividend <= dividend << 1;
                if (trial >= {1'b0, divisor}) begin
                    remainder <= 15'(trial - {1'b0, divisor});
                    quotient  <= {quotient[DIVIDEND_BITS-2:0], 1'b1};
                end else begin
                    remainder <= trial[14:0];
                    quotient  <= {quotient[DIVIDEND_BITS-2:0], 1'b0};
                end
                step <= step + 5'd1;
                if (step == 5'(DIVIDEND_BITS - 1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

    // units times four to code
    logic [9:0]  units4;
    logic [7:0]  units;
    logic [18:0] scaled;
    logic [6:0]  mantissa_high;
    logic        over;

    assign over          = |quotient[DIVIDEND_BITS-1:10];
    assign units4        = quotient[9:0];
    assign units         = 8'((units4 + 10'd2) >> 2);
    assign scaled        = units4 * 9'd323 + 19'd2048;
    assign mantissa_high = 7'(scaled >> 12);

    always_comb begin
        fail = 1'b0;
        code = 6'd0;
        if (too_small || over) begin
            fail = 1'b1;
        end else if (units4 <= 10'd185) begin
            if (units < 8'd15) fail = 1'b1;
            else               code = {1'b0, 5'(units - 8'd15)};
        end else begin
            code = {1'b1, 5'(mantissa_high - 7'd15)};
            if (mantissa_high > 7'd46) fail = 1'b1;
        end
        if (code > 6'(CODE_MAX)) fail = 1'b1;
    end

endmodule
