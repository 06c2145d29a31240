// Third-order loop filter: C2 on vctrl, R to C1, R3 to vtune with C3. The
// state moves by the trapezoidal rule with a step no longer than a quarter of
// the shortest time constant, and takes the pump's exact charge of each step.
// A force drives vctrl and the C1 plate together towards its level with the
// measured force time constant. hold freezes vctrl (a testbench fault).

`timescale 1ns/1fs

module loop_filter (
    input  logic reset,
    input  logic hold,
    input  real  charge,
    input  real  current,
    input  real  since,
    input  logic force_active,
    input  real  force_level,
    input  real  initial_v,
    output real  vctrl,
    output real  vplate,
    output real  vtune
);

    real m [3][3];
    real g [3];
    real step_s;
    real charge_last;
    real vctrl_next [3];
    int  version_used = -1;

    // x' = A x + b i, x = (vctrl, vplate, vtune)
    task automatic discretise();
        real a [3][3];
        real b [3];
        real left [3][3];
        real right [3][3];
        real inverse [3][3];
        real bound;
        real row;
        real det;
        real r  = model_params::filter_r;
        real r3 = model_params::filter_r3;
        real c1 = model_params::filter_c1;
        real c2 = model_params::filter_c2;
        real c3 = model_params::filter_c3;

        a[0][0] = -(1.0 / r + 1.0 / r3) / c2; a[0][1] = 1.0 / (r * c2); a[0][2] = 1.0 / (r3 * c2);
        a[1][0] = 1.0 / (r * c1);             a[1][1] = -1.0 / (r * c1); a[1][2] = 0.0;
        a[2][0] = 1.0 / (r3 * c3);            a[2][1] = 0.0;             a[2][2] = -1.0 / (r3 * c3);
        b[0] = 1.0 / c2; b[1] = 0.0; b[2] = 0.0;

        // no eigenvalue is larger than the largest absolute row sum
        bound = 0.0;
        for (int i = 0; i < 3; i++) begin
            row = 0.0;
            for (int j = 0; j < 3; j++) row += (a[i][j] < 0.0) ? -a[i][j] : a[i][j];
            if (row > bound) bound = row;
        end
        step_s = 0.25 / bound;

        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 3; j++) begin
                left[i][j]  = ((i == j) ? 1.0 : 0.0) - 0.5 * step_s * a[i][j];
                right[i][j] = ((i == j) ? 1.0 : 0.0) + 0.5 * step_s * a[i][j];
            end

        det = left[0][0] * (left[1][1] * left[2][2] - left[1][2] * left[2][1])
            - left[0][1] * (left[1][0] * left[2][2] - left[1][2] * left[2][0])
            + left[0][2] * (left[1][0] * left[2][1] - left[1][1] * left[2][0]);
        inverse[0][0] =  (left[1][1] * left[2][2] - left[1][2] * left[2][1]) / det;
        inverse[0][1] = -(left[0][1] * left[2][2] - left[0][2] * left[2][1]) / det;
        inverse[0][2] =  (left[0][1] * left[1][2] - left[0][2] * left[1][1]) / det;
        inverse[1][0] = -(left[1][0] * left[2][2] - left[1][2] * left[2][0]) / det;
        inverse[1][1] =  (left[0][0] * left[2][2] - left[0][2] * left[2][0]) / det;
        inverse[1][2] = -(left[0][0] * left[1][2] - left[0][2] * left[1][0]) / det;
        inverse[2][0] =  (left[1][0] * left[2][1] - left[1][1] * left[2][0]) / det;
        inverse[2][1] = -(left[0][0] * left[2][1] - left[0][1] * left[2][0]) / det;
        inverse[2][2] =  (left[0][0] * left[1][1] - left[0][1] * left[1][0]) / det;

        for (int i = 0; i < 3; i++) begin
            g[i] = 0.0;
            for (int j = 0; j < 3; j++) begin
                m[i][j] = 0.0;
                for (int k = 0; k < 3; k++) m[i][j] += inverse[i][k] * right[k][j];
                g[i] += inverse[i][j] * b[j] * step_s;
            end
        end
        version_used = model_params::version;
    endtask

    function automatic real charge_now();
        return charge + current * ($realtime - since) * 1.0e-9;
    endfunction

    initial begin
        vctrl  = 0.0;
        vplate = 0.0;
        vtune  = 0.0;
        charge_last = 0.0;
        step_s = 1.0e-9;
    end

    always @(posedge reset) begin
        vctrl  = initial_v;
        vplate = initial_v;
        vtune  = initial_v;
        charge_last = charge_now();
    end

    always begin
        real x [3];
        real i_step;
        real settle;
        real q;

        if (version_used != model_params::version && model_params::version > 0) discretise();
        #(step_s * 1.0e9);

        q = charge_now();
        i_step = (q - charge_last) / step_s;
        charge_last = q;

        if (model_params::version > 0 && !reset) begin
            x[0] = vctrl; x[1] = vplate; x[2] = vtune;
            for (int i = 0; i < 3; i++)
                vctrl_next[i] = m[i][0] * x[0] + m[i][1] * x[1] + m[i][2] * x[2] + g[i] * i_step;
            vplate = vctrl_next[1];
            vtune  = vctrl_next[2];
            vctrl  = hold ? vctrl : vctrl_next[0];

            // the pump runs out of headroom at the rails
            if (vctrl < 0.0) vctrl = 0.0;
            if (vctrl > model_params::vdd) vctrl = model_params::vdd;

            if (force_active) begin
                settle = $exp(-step_s / model_params::force_tau);
                vctrl  = force_level + (vctrl - force_level) * settle;
                vplate = force_level + (vplate - force_level) * settle;
            end
        end
    end

endmodule
