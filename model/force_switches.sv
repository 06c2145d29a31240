// Force switches onto vctrl and the C1 plate. The levels come from the bias
// ladder, which runs only while cal is high; an idle ladder sits near vdd / 2.

`timescale 1ns/1fs

module force_switches (
    input  logic cal,
    input  logic force_lo,
    input  logic force_mid,
    input  logic force_hi,
    output logic active,
    output real  level
);

    assign active = force_lo || force_mid || force_hi;

    always @(cal or force_lo or force_mid or force_hi or model_params::version)
        if (!cal)           level = model_params::vdd / 2.0;
        else if (force_lo)  level = model_params::force_lo;
        else if (force_hi)  level = model_params::force_hi;
        else                level = model_params::force_mid;

endmodule
