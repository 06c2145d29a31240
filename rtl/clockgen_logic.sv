// Calibration and lock logic of the clock generator, clocked by the 50 MHz
// reference. It joins the register block, the start-up sequencer with its fb
// counter, the output gates and divide control, and the interpolator's code
// table with the phase stepper. Three clocks meet here: the reference, fb
// (the Gray counter and the dn phase sample) and the shifted clock a quarter
// period late (the weight register alone).

module clockgen_logic (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic       fb,
    input  logic       pe_up,
    input  logic       pe_dn,
    input  logic       load_clk,

    output logic       cal,
    output logic       force_lo,
    output logic       force_mid,
    output logic       force_hi,
    output logic       pfd_rst,
    output logic [3:0] band,
    output logic [5:0] code,
    output logic [4:0] n,
    output logic [1:0] sel,
    output logic       en_pre1,
    output logic       en_pre2,
    output logic [1:0] load,
    output logic [5:0] wi,
    output logic [5:0] wq,
    output logic       en_i,
    output logic       en_p,
    output logic       lock
);

    localparam logic [5:0] RESET_CODE    = 6'd27;
    localparam int         TRIM_CODE_MAX = 50;

    // Overrides stop at the code that keeps 5 MHz and 45 degrees at the largest untrimmed gain
    localparam int         TRIM_OVR_MAX  = 37;

    // registers
    logic       enable;
    logic       restart_bit;
    logic       band_ovr_en;
    logic       trim_ovr_en;
    logic       relock_en;
    logic [4:0] n_target;
    logic       n_written;
    logic [1:0] outdiv;
    logic       outdiv_written;
    logic [4:0] phase;
    logic [3:0] band_ovr;
    logic [5:0] trim_ovr;
    logic [4:0] table_entry;
    logic       table_write_wi;
    logic       table_write_wq;
    logic [5:0] table_data;
    logic [5:0] table_wi;
    logic [5:0] table_wq;

    logic [3:0] state;
    logic       lost_event;
    logic       timeout_event;
    logic       unreachable;
    logic       trim_fail;

    register_block #(.TRIM_OVR_MAX(TRIM_OVR_MAX)) registers (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .reg_we         (reg_we),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_rdata      (reg_rdata),
        .locked         (lock),
        .lost_event     (lost_event),
        .timeout_event  (timeout_event),
        .unreachable    (unreachable),
        .trim_fail      (trim_fail),
        .state          (state),
        .band           (band),
        .code           (code),
        .table_wi       (table_wi),
        .table_wq       (table_wq),
        .enable         (enable),
        .restart        (restart_bit),
        .band_ovr_en    (band_ovr_en),
        .trim_ovr_en    (trim_ovr_en),
        .relock_en      (relock_en),
        .n              (n_target),
        .n_written      (n_written),
        .outdiv         (outdiv),
        .outdiv_written (outdiv_written),
        .phase          (phase),
        .band_ovr       (band_ovr),
        .trim_ovr       (trim_ovr),
        .table_entry    (table_entry),
        .table_write_wi (table_write_wi),
        .table_write_wq (table_write_wq),
        .table_data     (table_data)
    );

    // fb count
    logic [3:0] gray;
    logic [3:0] delta;

    fb_gray_counter fb_counter (
        .fb    (fb),
        .rst_n (rst_n),
        .gray  (gray)
    );

    fb_sampler sampler (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .gray  (gray),
        .delta (delta)
    );

    // phase error samples, pe_dn at fb's timing
    logic pe_up_sync;
    logic pe_dn_sync;

    sync_bit pe_up_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (pe_up),
        .q     (pe_up_sync)
    );

    sync_bit pe_dn_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (pe_dn),
        .q     (pe_dn_sync)
    );

    // sequence
    logic [4:0]  ratio;
    logic        gate_open;

    sequencer #(.RESET_CODE(RESET_CODE), .CODE_MAX(TRIM_CODE_MAX)) sequence_control (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .restart     (restart_bit || n_written),
        .n_target    (n_target),
        .band_ovr_en (band_ovr_en),
        .band_ovr    (band_ovr),
        .trim_ovr_en (trim_ovr_en),
        .trim_ovr    (trim_ovr),
        .relock_en   (relock_en),
        .delta       (delta),
        .phase_error (pe_up_sync || pe_dn_sync),
        .state       (state),
        .band        (band),
        .code        (code),
        .ratio       (ratio),
        .cal         (cal),
        .force_lo    (force_lo),
        .force_mid   (force_mid),
        .force_hi    (force_hi),
        .pfd_rst     (pfd_rst),
        .gate_open   (gate_open),
        .locked      (lock),
        .lost        (lost_event),
        .timed_out   (timeout_event),
        .unreachable (unreachable),
        .trim_fail   (trim_fail)
    );

    // fbdiv pins: n4 high gives 16 + n[3:0], n4 low with n3 high gives 8 + n[2:0]
    assign n = ratio[4] ? {1'b1, ratio[3:0]} : {2'b01, ratio[2:0]};

    output_control outputs (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .gate_open      (gate_open),
        .outdiv         (outdiv),
        .outdiv_written (outdiv_written),
        .sel            (sel),
        .en_pre1        (en_pre1),
        .en_pre2        (en_pre2),
        .load           (load),
        .en_i           (en_i),
        .en_p           (en_p)
    );

    // interpolator weights
    logic [4:0]  step_entry;
    logic [5:0]  step_wi;
    logic [5:0]  step_wq;
    logic [11:0] held;
    logic        request;
    logic        acknowledge;
    logic        acknowledge_sync;

    code_table codes (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .write_entry (table_entry),
        .write_wi    (table_write_wi),
        .write_wq    (table_write_wq),
        .write_data  (table_data),
        .read_entry  (table_entry),
        .read_wi     (table_wi),
        .read_wq     (table_wq),
        .step_entry  (step_entry),
        .step_wi     (step_wi),
        .step_wq     (step_wq)
    );

    phase_stepper stepper (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .target      (phase),
        .entry       (step_entry),
        .entry_wi    (step_wi),
        .entry_wq    (step_wq),
        .held        (held),
        .request     (request),
        .acknowledge (acknowledge_sync)
    );

    sync_bit acknowledge_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

    weight_loader loader (
        .load_clk    (load_clk),
        .rst_n       (rst_n),
        .held        (held),
        .request     (request),
        .acknowledge (acknowledge),
        .wi          (wi),
        .wq          (wq)
    );

endmodule
