// Cartesian interpolator on near-sinusoidal I and Q edges. The sum
// wi sin(2 pi phi) + wq sin(2 pi phi - pi/2), with phi the I clock's phase in
// cycles, is A sin(2 pi (phi - theta)), and the shifted clock is high while
// that is positive. A weight change moves theta at once, so a change near an
// edge gives the same runt pulse that the circuit would. load_clk is the
// shifted clock a quarter period late, for the logic's weight register.

`timescale 1ns/1fs

module interpolator (
    input  logic       i_clk,
    input  logic [5:0] wi,
    input  logic [5:0] wq,
    output logic       shifted,
    output logic       load_clk
);

    localparam real TWO_PI = 6.283185307179586;

    real  last_rise = 0.0;
    real  period = 0.0;
    int   generation = 0;
    event wake;

    initial begin
        shifted  = 1'b0;
        load_clk = 1'b0;
    end

    function automatic real theta();
        real i_weight = (wi[5] ? -1.0 : 1.0) * real'(wi[4:0]);
        real q_weight = (wq[5] ? -1.0 : 1.0) * real'(wq[4:0]);
        real angle = $atan2(q_weight, i_weight) / TWO_PI;
        return (angle < 0.0) ? angle + 1.0 : angle;
    endfunction

    function automatic real fraction(real x);
        return x - $floor(x);
    endfunction

    // level now, and the time of the next crossing
    task automatic update();
        int  mine;
        real phi;
        real angle;
        real next_phi;
        real wait_ns;

        generation++;
        mine = generation;
        if (period <= 0.0 || (wi[4:0] == 0 && wq[4:0] == 0)) begin
            shifted = 1'b0;
            return;
        end

        angle    = theta();
        phi      = ($realtime - last_rise) / period + 1.0e-9;
        shifted  = fraction(phi - angle) < 0.5;
        next_phi = angle + 0.5 * ($floor((phi - angle) / 0.5) + 1.0);
        wait_ns  = (next_phi - phi) * period;

        // a crossing closer than the time step would wake us again at once
        if (wait_ns < 1.0e-5) wait_ns = 1.0e-5;

        fork
            begin
                #(wait_ns);
                if (generation == mine) -> wake;
            end
        join_none
    endtask

    always @(posedge i_clk) begin
        if (last_rise > 0.0) period = $realtime - last_rise;
        last_rise = $realtime;
        update();
    end

    always @(wi or wq) update();
    always @(wake) update();

    always @(posedge shifted)
        fork
            begin
                #(period / 4.0);
                load_clk = 1'b1;
            end
        join_none

    always @(negedge shifted)
        fork
            begin
                #(period / 4.0);
                load_clk = 1'b0;
            end
        join_none

endmodule
