// Register block in the reference domain. A write outside a field's legal
// range is refused whole: the register keeps its value, nothing else moves
// and the sticky bad_write bit is set. With ctrl.table set, addresses 4, 5
// and 7 open the interpolator's code table (entry, wi, wq) instead.

module register_block #(
    parameter int TRIM_OVR_MAX = 31
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic       locked,
    input  logic       lost_event,
    input  logic       timeout_event,
    input  logic       unreachable,
    input  logic       trim_fail,
    input  logic [3:0] state,
    input  logic [3:0] band,
    input  logic [5:0] code,
    input  logic [5:0] table_wi,
    input  logic [5:0] table_wq,

    output logic       enable,
    output logic       restart,
    output logic       band_ovr_en,
    output logic       trim_ovr_en,
    output logic       relock_en,
    output logic [4:0] n,
    output logic       n_written,
    output logic [1:0] outdiv,
    output logic       outdiv_written,
    output logic [4:0] phase,
    output logic [3:0] band_ovr,
    output logic [5:0] trim_ovr,
    output logic [4:0] table_entry,
    output logic       table_write_wi,
    output logic       table_write_wq,
    output logic [5:0] table_data
);

    localparam logic [2:0] ADDR_CTRL     = 3'd0;
    localparam logic [2:0] ADDR_N        = 3'd1;
    localparam logic [2:0] ADDR_OUTDIV   = 3'd2;
    localparam logic [2:0] ADDR_PHASE    = 3'd3;
    localparam logic [2:0] ADDR_BAND_OVR = 3'd4;
    localparam logic [2:0] ADDR_TRIM_OVR = 3'd5;
    localparam logic [2:0] ADDR_STATUS   = 3'd6;
    localparam logic [2:0] ADDR_RESULT   = 3'd7;

    logic page;
    logic table_mode;
    logic lost;
    logic bad_write;
    logic lock_timeout;

    // legality of the write on the bus
    logic legal;
    logic table_swings;

    // A table entry must keep one weight at 16 or more, because load_clk comes from the
    // interpolator's own sum and an entry too small to swing it would stop the weight loads.
    assign table_swings = reg_wdata[4] || (reg_addr == ADDR_TRIM_OVR ? table_wq[4] : table_wi[4]);

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:     legal = !reg_wdata[7];
            ADDR_N:        legal = reg_wdata >= 8'd10 && reg_wdata <= 8'd20;
            ADDR_OUTDIV:   legal = reg_wdata >= 8'd1 && reg_wdata <= 8'd3;
            ADDR_PHASE:    legal = reg_wdata <= 8'd31;
            ADDR_BAND_OVR: legal = table_mode ? reg_wdata <= 8'd31 : reg_wdata <= 8'd15;
            ADDR_TRIM_OVR: legal = table_mode ? reg_wdata <= 8'd63 && table_swings
                                              : reg_wdata <= 8'(TRIM_OVR_MAX);
            ADDR_STATUS:   legal = reg_wdata[7:6] == 2'b00;
            ADDR_RESULT:   legal = table_mode && reg_wdata <= 8'd63 && table_swings;
            default:       legal = 1'b0;
        endcase
    end

    logic accept;

    assign accept         = reg_we && legal;
    assign table_data     = reg_wdata[5:0];
    assign table_write_wi = accept && table_mode && reg_addr == ADDR_TRIM_OVR;
    assign table_write_wq = accept && table_mode && reg_addr == ADDR_RESULT;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable         <= 1'b0;
            restart        <= 1'b0;
            band_ovr_en    <= 1'b0;
            trim_ovr_en    <= 1'b0;
            relock_en      <= 1'b0;
            page           <= 1'b0;
            table_mode     <= 1'b0;
            n              <= 5'd16;
            n_written      <= 1'b0;
            outdiv         <= 2'd1;
            outdiv_written <= 1'b0;
            phase          <= '0;
            band_ovr       <= '0;
            trim_ovr       <= 6'd27;
            table_entry    <= '0;
            lost           <= 1'b0;
            bad_write      <= 1'b0;
            lock_timeout   <= 1'b0;
        end else begin
            restart        <= 1'b0;
            n_written      <= 1'b0;
            outdiv_written <= 1'b0;

            if (lost_event) lost <= 1'b1;
            if (timeout_event) lock_timeout <= 1'b1;

            if (reg_we && !legal) bad_write <= 1'b1;

            if (accept)
                case (reg_addr)
                    ADDR_CTRL: begin
                        enable      <= reg_wdata[0];
                        restart     <= reg_wdata[1];
                        band_ovr_en <= reg_wdata[2];
                        trim_ovr_en <= reg_wdata[3];
                        relock_en   <= reg_wdata[4];
                        page        <= reg_wdata[5];
                        table_mode  <= reg_wdata[6];
                    end
                    ADDR_N: begin
                        n         <= reg_wdata[4:0];
                        n_written <= 1'b1;
                    end
                    ADDR_OUTDIV: begin
                        outdiv         <= reg_wdata[1:0];
                        outdiv_written <= 1'b1;
                    end
                    ADDR_PHASE: phase <= reg_wdata[4:0];
                    ADDR_BAND_OVR:
                        if (table_mode) table_entry <= reg_wdata[4:0];
                        else            band_ovr    <= reg_wdata[3:0];
                    ADDR_TRIM_OVR:
                        if (!table_mode) trim_ovr <= reg_wdata[5:0];
                    ADDR_STATUS: begin
                        if (reg_wdata[1] && !lost_event) lost <= 1'b0;
                        if (reg_wdata[4]) bad_write <= 1'b0;
                        if (reg_wdata[5] && !timeout_event) lock_timeout <= 1'b0;
                    end
                    default: ;
                endcase
        end

    // read back
    always_comb
        case (reg_addr)
            ADDR_CTRL:     reg_rdata = {1'b0, table_mode, page, relock_en, trim_ovr_en,
                                        band_ovr_en, 1'b0, enable};
            ADDR_N:        reg_rdata = {3'b000, n};
            ADDR_OUTDIV:   reg_rdata = {6'b000000, outdiv};
            ADDR_PHASE:    reg_rdata = {3'b000, phase};
            ADDR_BAND_OVR: reg_rdata = table_mode ? {3'b000, table_entry} : {4'b0000, band_ovr};
            ADDR_TRIM_OVR: reg_rdata = table_mode ? {2'b00, table_wi} : {2'b00, trim_ovr};
            ADDR_STATUS:   reg_rdata = {2'b00, lock_timeout, bad_write, trim_fail, unreachable, lost,
                                        locked};
            ADDR_RESULT:   reg_rdata = table_mode ? {2'b00, table_wq}
                                     : page     ? {2'b00, code} : {state, band};
            default:       reg_rdata = '0;
        endcase

endmodule
