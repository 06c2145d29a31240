// Gate-level reset test: the synthesised logic on sky130_fd_sc_hd cells,
// every input known, the reference running and no fb or load clock (the
// ring is still off at power-up, and the phase samples hold low). Counts
// output bits that are X or Z during reset and after its release.

`timescale 1ns/1ps

module reset_tb;

    reg        ref_clk = 1'b0;
    reg        rst_n = 1'b0;
    reg        reg_we = 1'b0;
    reg  [2:0] reg_addr = 3'd0;
    reg  [7:0] reg_wdata = 8'd0;
    reg        fb = 1'b0;
    reg        pe_up = 1'b0;
    reg        pe_dn = 1'b0;
    reg        load_clk = 1'b0;

    wire [7:0] reg_rdata;
    wire       cal, force_lo, force_mid, force_hi, pfd_rst, lock;
    wire [3:0] band;
    wire [5:0] code;
    wire [4:0] n;
    wire [1:0] sel, load;
    wire       en_pre1, en_pre2, en_i, en_p;
    wire [5:0] wi, wq;

    clockgen_logic dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .fb        (fb),
        .pe_up     (pe_up),
        .pe_dn     (pe_dn),
        .load_clk  (load_clk),
        .cal       (cal),
        .force_lo  (force_lo),
        .force_mid (force_mid),
        .force_hi  (force_hi),
        .pfd_rst   (pfd_rst),
        .band      (band),
        .code      (code),
        .n         (n),
        .sel       (sel),
        .en_pre1   (en_pre1),
        .en_pre2   (en_pre2),
        .load      (load),
        .wi        (wi),
        .wq        (wq),
        .en_i      (en_i),
        .en_p      (en_p),
        .lock      (lock)
    );

    always #10 ref_clk = ~ref_clk;

    wire [64:0] outputs = {reg_rdata, cal, force_lo, force_mid, force_hi, pfd_rst, lock, band,
                           code, n, sel, load, en_pre1, en_pre2, en_i, en_p, wi, wq};

    reg [64:0] unknown = 65'd0;
    integer    k;
    integer    count;
    integer    address;

    task sample;
        for (k = 0; k < 65; k = k + 1)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
    endtask

    initial begin
        // every read address during reset
        repeat (2) @(negedge ref_clk);
        for (address = 0; address < 8; address = address + 1) begin
            reg_addr = address;
            @(negedge ref_clk);
            sample;
        end

        // and after the release, idle and enabled
        rst_n = 1'b1;
        for (address = 0; address < 8; address = address + 1) begin
            reg_addr = address;
            @(negedge ref_clk);
            sample;
        end
        reg_addr = 3'd0;
        reg_wdata = 8'h01;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
        repeat (20) begin
            @(negedge ref_clk);
            sample;
        end

        count = 0;
        for (k = 0; k < 65; k = k + 1)
            if (unknown[k]) count = count + 1;
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
