// Release cases of the model detector against the detector cell at tt

`timescale 1ns/1fs

module detector_tb;

    // From signoff sim benches/design.toml pfd --corner tt (schematic, 2026-12-21): the reference
    // edge at the detector pin, the reset delay, each case's release at the pin (from its edge
    // times) and fb offset, and the cell's up start, up width, dn start and dn width in ns.
    localparam real REF_EDGE = 2.124;
    localparam real RESET_NS = 0.21225;
    localparam int  CASES    = 4;

    string case_name  [CASES]    = '{"ref", "fb", "both", "low"};
    real   release_at [CASES]    = '{2.628, 13.128, 9.628, 19.128};
    real   fb_offset  [CASES]    = '{10.0, 5.0, 5.0, 5.0};
    real   measured   [CASES][4] = '{'{0.375, 9.547, 9.729, 0.196}, '{9.227, 0.193, 0.382, 9.045},
                                     '{0.379, 0.206, 0.381, 0.208}, '{3.222, 5.200, 8.228, 0.196}};

    logic       ref_clk = 1'b0;
    logic [CASES-1:0] fb  = '0;
    logic [CASES-1:0] rst = '1;
    logic [CASES-1:0] up;
    logic [CASES-1:0] dn;

    real up_rise [CASES];
    real up_fall [CASES];
    real dn_rise [CASES];
    real dn_fall [CASES];

    int failures = 0;
    int checks   = 0;

    for (genvar i = 0; i < CASES; i++) begin : cases
        detector dut (.ref_clk(ref_clk), .fb(fb[i]), .rst(rst[i]), .up(up[i]), .dn(dn[i]));

        initial begin
            up_rise[i] = -1.0;
            up_fall[i] = -1.0;
            dn_rise[i] = -1.0;
            dn_fall[i] = -1.0;
        end

        // first edges after the release
        always @(posedge up[i]) if (!rst[i] && up_rise[i] < 0) up_rise[i] = $realtime;
        always @(negedge up[i]) if (!rst[i] && up_rise[i] >= 0 && up_fall[i] < 0) up_fall[i] = $realtime;
        always @(posedge dn[i]) if (!rst[i] && dn_rise[i] < 0) dn_rise[i] = $realtime;
        always @(negedge dn[i]) if (!rst[i] && dn_rise[i] >= 0 && dn_fall[i] < 0) dn_fall[i] = $realtime;

        initial begin
            #(release_at[i]);
            rst[i] = 1'b0;
        end

        initial begin
            #(REF_EDGE + fb_offset[i]);
            forever begin
                fb[i] = 1'b1;
                #10.0;
                fb[i] = 1'b0;
                #10.0;
            end
        end
    end

    initial begin
        #REF_EDGE;
        forever begin
            ref_clk = 1'b1;
            #10.0;
            ref_clk = 1'b0;
            #10.0;
        end
    end

    // The model has no propagation delay, where the cell takes 0.23 ns from an input edge and
    // 0.38 ns from the release, so starts agree within 0.45 ns and widths within 50 ps and 2 %.
    task automatic check(string name, real model, real transistor, real tolerance);
        checks++;
        if (model < 0 || transistor < 0 || (model - transistor > tolerance) || (transistor - model > tolerance)) begin
            failures++;
            $display("MISS %s model %0.3f ns, cell %0.3f ns", name, model, transistor);
        end else
            $display("ok   %s model %0.3f ns, cell %0.3f ns", name, model, transistor);
    endtask

    initial begin
        model_params::pfd_reset = RESET_NS * 1.0e-9;

        #60.0;
        for (int i = 0; i < CASES; i++) begin
            check({case_name[i], " up start"}, up_rise[i] - release_at[i], measured[i][0], 0.45);
            check({case_name[i], " up width"}, up_fall[i] - up_rise[i], measured[i][1],
                  0.05 + 0.02 * measured[i][1]);
            check({case_name[i], " dn start"}, dn_rise[i] - release_at[i], measured[i][2], 0.45);
            check({case_name[i], " dn width"}, dn_fall[i] - dn_rise[i], measured[i][3],
                  0.05 + 0.02 * measured[i][3]);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
