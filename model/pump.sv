// Charge pump with the measured up and down current of every code. It keeps
// the charge delivered up to its last switching instant, so the filter can
// take the exact charge of every step however short the pulses.

`timescale 1ns/1fs

module pump (
    input  logic       up,
    input  logic       dn,
    input  logic [5:0] code,
    output real        charge,
    output real        current,
    output real        since
);

    initial begin
        charge  = 0.0;
        current = 0.0;
        since   = 0.0;
    end

    always @(up or dn or code) begin
        charge  += current * ($realtime - since) * 1.0e-9;
        since   = $realtime;
        current = (up ? model_params::pump_up[code] : 0.0)
                - (dn ? model_params::pump_down[code] : 0.0);
    end

endmodule
