// Start-up sequencer. From a restart it holds the detector in reset and vctrl
// at vmid, finds the band by a binary search and a recount of the two nearest
// bands, trims the pump from counts at the two forced voltages, closes the
// loop and waits for lock, restarting on a time-out or a loss when relock is
// enabled. Counts come from fb_sampler one reference cycle at a time, and
// every settle time below includes the sampler's two-cycle lag.

module sequencer #(
    parameter logic [5:0] RESET_CODE = 6'd27,
    parameter int         CODE_MAX   = 50
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        restart,
    input  logic [4:0]  n_target,
    input  logic        band_ovr_en,
    input  logic [3:0]  band_ovr,
    input  logic        trim_ovr_en,
    input  logic [5:0]  trim_ovr,
    input  logic        relock_en,
    input  logic [3:0]  delta,
    input  logic        phase_error,

    output logic [3:0]  state,
    output logic [3:0]  band,
    output logic [5:0]  code,
    output logic [4:0]  ratio,
    output logic        cal,
    output logic        force_lo,
    output logic        force_mid,
    output logic        force_hi,
    output logic        pfd_rst,
    output logic        gate_open,
    output logic        locked,
    output logic        lost,
    output logic        timed_out,
    output logic        unreachable,
    output logic        trim_fail
);

    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] STARTUP     = 4'd1;
    localparam logic [3:0] SEARCH      = 4'd2;
    localparam logic [3:0] BAND0       = 4'd3;
    localparam logic [3:0] RECOUNT     = 4'd4;
    localparam logic [3:0] TRIM        = 4'd5;
    localparam logic [3:0] CLOSE       = 4'd6;
    localparam logic [3:0] LOCKING     = 4'd7;
    localparam logic [3:0] LOCKED      = 4'd8;
    localparam logic [3:0] UNREACHABLE = 4'd9;
    localparam logic [3:0] LOST        = 4'd10;

    localparam int STARTUP_CYCLES = 48;
    localparam int FORCE_CYCLES   = 48;
    localparam int LOCK_CYCLES    = 1024;

    // The first start-up after reset holds until 250 cycles (5.0 us) after rst_n rises, which
    // covers the bias block's start-up when rst_n is held until the supply is up. The timer on
    // the ring's bias filter releases during the wait or the band search, and the ring's bias
    // settles after that, so the search may count a ring whose bias is still settling.
    localparam int POWER_UP_CYCLES = 250;

    logic [8:0] power_up_count;
    logic       power_up_done;

    assign power_up_done = power_up_count == 9'(POWER_UP_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)             power_up_count <= '0;
        else if (!power_up_done) power_up_count <= power_up_count + 9'd1;

    logic [7:0]  timer;
    logic [1:0]  step;
    logic [3:0]  result;
    logic [10:0] count;
    logic [10:0] count_sum;
    logic [10:0] count_b;
    logic [10:0] count_lo;
    logic [10:0] count_hi;
    logic        band0_short;
    logic        single;
    logic [5:0]  code_trim;
    logic        trim_start;

    // counting windows
    logic [7:0] settle;
    logic [7:0] window;
    logic       counting;
    logic       window_end;

    always_comb begin
        case (state)
            SEARCH, BAND0: begin settle = 8'd8;  window = 8'd32;  end
            RECOUNT:       begin settle = 8'd2;  window = 8'd80;  end
            TRIM:          begin settle = 8'd48; window = 8'd128; end
            default:       begin settle = 8'd0;  window = 8'd0;   end
        endcase
    end

    assign counting   = (window != 0) && (timer >= settle);
    assign window_end = counting && (timer == settle + window - 8'd1);
    assign count_sum  = count + 11'(delta);

    // targets at divide by 8
    logic [10:0] target_search;
    logic [10:0] target_recount;
    logic        search_fast;

    assign target_search  = 11'(n_target) << 2;
    assign target_recount = 11'(n_target) * 11'd10;

    // A window with no fb edge reads as too fast, because a divider stops on a
    // ring too fast for it and must not drive the search to faster bands still.
    assign search_fast = count_sum == 0 || count_sum > target_search;

    // recount choice and reach check
    // The reach limit is half the least tuning range of a band: each band tunes by 40 to 60 %
    // over 0.45 to 1.25 V, and a target may sit half of a top band step (up to 23 % at ss) off vmid.
    localparam int REACH_PCT = 18;

    logic [10:0] error_b;
    logic [10:0] error_b1;
    logic [10:0] error_chosen;
    logic        take_b;
    logic        out_of_reach;

    // an empty recount is never the nearer band
    function automatic logic [10:0] distance(input logic [10:0] count_value, input logic [10:0] target);
        if (count_value == 0) return 11'h7ff;
        return (count_value > target) ? count_value - target : target - count_value;
    endfunction

    assign error_b      = distance(count_b, target_recount);
    assign error_b1     = distance(count_sum, target_recount);
    // band 15 has no b + 1, and a band 0 that already counts short of 4N is nearer than band 1
    assign single       = (result == 4'd15) || band0_short;
    assign take_b       = single || (count_b != 0 && error_b <= error_b1);
    assign error_chosen = take_b ? error_b : error_b1;
    assign out_of_reach = 15'(error_chosen) * 15'd10 > 15'(n_target) * 15'(REACH_PCT);

    logic last_band_out_of_reach;

    assign last_band_out_of_reach = 15'(error_b1) * 15'd10 > 15'(n_target) * 15'(REACH_PCT);

    // lock detection
    logic lock_found;
    logic lock_loss;

    lock_detector lock_detect (
        .clk         (clk),
        .rst_n       (rst_n),
        .active      (state == LOCKING || state == LOCKED),
        .delta       (delta),
        .phase_error (phase_error),
        .found       (lock_found),
        .loss        (lock_loss)
    );

    logic [9:0] lock_wait;
    logic       lock_wait_done;

    // pump code from the trim counts
    logic trim_done;
    logic trim_bad;

    trim_calc #(.CODE_MAX(CODE_MAX)) trim (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (trim_start),
        .n        (n_target),
        .count_lo (count_lo),
        .count_hi (count_hi),
        .done     (trim_done),
        .fail     (trim_bad),
        .code     (code_trim)
    );

    logic enable_last;
    logic begin_sequence;

    assign begin_sequence = enable && (restart || !enable_last);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable_last <= 1'b0;
            state       <= IDLE;
            timer       <= '0;
            step        <= '0;
            result      <= '0;
            band        <= 4'd8;
            code        <= RESET_CODE;
            ratio       <= 5'd8;
            cal         <= 1'b0;
            force_lo    <= 1'b0;
            force_mid   <= 1'b0;
            force_hi    <= 1'b0;
            pfd_rst     <= 1'b1;
            gate_open   <= 1'b0;
            locked      <= 1'b0;
            lost        <= 1'b0;
            timed_out   <= 1'b0;
            unreachable <= 1'b0;
            trim_fail   <= 1'b0;
            lock_wait   <= '0;
            lock_wait_done <= 1'b0;
            count       <= '0;
            count_b     <= '0;
            band0_short <= 1'b0;
            count_lo    <= '0;
            count_hi    <= '0;
            trim_start  <= 1'b0;
        end else begin
            enable_last <= enable;
            lost        <= 1'b0;
            timed_out   <= 1'b0;
            trim_start  <= 1'b0;
            timer       <= timer + 8'd1;

            if (counting) count <= window_end ? 11'd0 : count_sum;

            if (!enable) begin
                state     <= IDLE;
                cal       <= 1'b0;
                force_lo  <= 1'b0;
                force_mid <= 1'b0;
                force_hi  <= 1'b0;
                pfd_rst   <= 1'b1;
                gate_open <= 1'b0;
                locked    <= 1'b0;
                code      <= RESET_CODE;
                ratio     <= 5'd8;
            end else if (begin_sequence) begin
                state       <= STARTUP;
                timer       <= '0;
                pfd_rst     <= 1'b1;
                gate_open   <= 1'b0;
                locked      <= 1'b0;
                unreachable <= 1'b0;
                trim_fail   <= 1'b0;
            end else begin
                case (state)
                    // The outputs close and the detector stops first. The ring
                    // moves two cycles later, once the output buffers have
                    // latched the closed gate, so no fast or short pulse leaves.
                    STARTUP: begin
                        if (timer == 8'd1) begin
                            step        <= '0;
                            result      <= '0;
                            count       <= '0;
                            band0_short <= 1'b0;
                            band        <= band_ovr_en ? band_ovr : 4'd8;
                            code        <= RESET_CODE;
                            ratio       <= 5'd8;
                            cal         <= 1'b1;
                            force_lo    <= 1'b0;
                            force_mid   <= 1'b1;
                            force_hi    <= 1'b0;
                        end
                        if (timer == 8'(STARTUP_CYCLES - 1) && !power_up_done) begin
                            timer <= timer;
                        end else if (timer == 8'(STARTUP_CYCLES - 1)) begin
                            timer <= '0;
                            if (band_ovr_en) begin
                                state <= trim_ovr_en ? CLOSE : TRIM;
                                if (!trim_ovr_en) begin
                                    force_mid <= 1'b0;
                                    force_lo  <= 1'b1;
                                end
                            end else begin
                                state <= SEARCH;
                                step  <= 2'd3;
                            end
                        end
                    end

                    // ring too fast: keep the capacitance
                    SEARCH:
                        if (window_end) begin
                            timer <= '0;
                            if (search_fast) result <= band;
                            if (step == 2'd0) begin
                                if (!search_fast && band == 4'd1) begin
                                    state <= BAND0;
                                    band  <= 4'd0;
                                end else begin
                                    state <= RECOUNT;
                                    band  <= search_fast ? band : result;
                                end
                            end else begin
                                step <= step - 2'd1;
                                band <= (search_fast ? band : result) | (4'd1 << (step - 2'd1));
                            end
                        end

                    // band 0 is never tried by the search
                    BAND0:
                        if (window_end) begin
                            timer       <= '0;
                            result      <= 4'd0;
                            state       <= RECOUNT;
                            step        <= 2'd0;
                            band0_short <= !search_fast;
                        end

                    // b over 80 cycles, then b + 1, and the nearer to 10N
                    RECOUNT:
                        if (window_end) begin
                            timer <= '0;
                            if (step == 2'd0 && !single) begin
                                count_b <= count_sum;
                                band    <= result + 4'd1;
                                step    <= 2'd1;
                            end else begin
                                if (step == 2'd0) count_b <= count_sum;
                                if (take_b || step == 2'd0) band <= result;
                                if ((step == 2'd0) ? last_band_out_of_reach : out_of_reach) begin
                                    state       <= UNREACHABLE;
                                    unreachable <= 1'b1;
                                    cal         <= 1'b0;
                                    force_mid   <= 1'b0;
                                end else begin
                                    state     <= trim_ovr_en ? CLOSE : TRIM;
                                    step      <= 2'd0;
                                    force_mid <= trim_ovr_en;
                                    force_lo  <= !trim_ovr_en;
                                end
                            end
                        end

                    TRIM:
                        if (window_end) begin
                            timer <= '0;
                            if (step == 2'd0) begin
                                count_lo <= count_sum;
                                step     <= 2'd1;
                                force_lo <= 1'b0;
                                force_hi <= 1'b1;
                            end else begin
                                count_hi   <= count_sum;
                                trim_start <= 1'b1;
                                state      <= CLOSE;
                                force_hi   <= 1'b0;
                                force_mid  <= 1'b1;
                            end
                        end

                    // vmid and the divider at N, then cal low and the force off,
                    // then the detector's reset off, then the pump's code
                    CLOSE: begin
                        if (timer == 8'd0) ratio <= n_target;
                        if (trim_done && !trim_ovr_en) trim_fail <= trim_bad;
                        if (timer == 8'(FORCE_CYCLES)) begin
                            cal       <= 1'b0;
                            force_mid <= 1'b0;
                        end
                        if (timer == 8'(FORCE_CYCLES + 1)) pfd_rst <= 1'b0;
                        if (timer == 8'(FORCE_CYCLES + 2)) begin
                            if (trim_ovr_en)    code <= trim_ovr;
                            else if (!trim_fail) code <= code_trim;
                            state          <= LOCKING;
                            timer          <= '0;
                            lock_wait      <= '0;
                            lock_wait_done <= 1'b0;
                        end
                    end

                    // time-out 1024 cycles after close, once, or again after each relock
                    LOCKING: begin
                        if (!lock_wait_done) lock_wait <= lock_wait + 10'd1;
                        if (lock_found) begin
                            state     <= LOCKED;
                            locked    <= 1'b1;
                            gate_open <= 1'b1;
                        end else if (lock_wait == 10'(LOCK_CYCLES - 1) && !lock_wait_done) begin
                            lock_wait_done <= 1'b1;
                            timed_out      <= 1'b1;
                            if (relock_en) begin
                                state   <= STARTUP;
                                timer   <= '0;
                                pfd_rst <= 1'b1;
                            end
                        end
                    end

                    // without relock the outputs stay open and lock waits for a restart
                    LOCKED:
                        if (lock_loss) begin
                            locked <= 1'b0;
                            lost   <= 1'b1;
                            if (relock_en) begin
                                state     <= STARTUP;
                                timer     <= '0;
                                pfd_rst   <= 1'b1;
                                gate_open <= 1'b0;
                            end else begin
                                state <= LOST;
                            end
                        end

                    default: ;
                endcase
            end
        end

endmodule
