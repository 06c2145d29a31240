// Moves the interpolator one code at a time toward the phase register, the
// short way round. Each step's twelve weight bits are held here, stable, and
// a toggle asks weight_loader to take them in the shifted clock's domain. The
// next step waits for the toggle to come back, so the held bits never change
// while the other domain may be sampling them. A rewritten table entry of
// the current code is sent the same way.

module phase_stepper (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  target,
    output logic [4:0]  entry,
    input  logic [5:0]  entry_wi,
    input  logic [5:0]  entry_wq,
    output logic [11:0] held,
    output logic        request,
    input  logic        acknowledge
);

    logic [4:0]  current;
    logic [4:0]  ahead;
    logic        busy;
    logic        moving;

    assign busy   = request != acknowledge;
    assign ahead  = target - current;
    assign moving = current != target;
    assign entry  = !moving ? current : (ahead <= 5'd16) ? current + 5'd1 : current - 5'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current <= '0;
            held    <= {6'b011111, 6'b000000};
            request <= 1'b0;
        end else if (!busy && (moving || held != {entry_wi, entry_wq})) begin
            current <= entry;
            held    <= {entry_wi, entry_wq};
            request <= !request;
        end

endmodule
