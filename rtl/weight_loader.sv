// Loads the twelve interpolator weight bits together in the shifted clock's
// own domain. load_clk is the shifted clock a quarter period late, so a new
// code lands where the old and the new weighted sums have the same sign and
// no edge is cut short. The request toggle is synchronised here, the held
// bits have been stable since it flipped, and the toggle goes back as the
// acknowledge once the weights have moved.

module weight_loader (
    input  logic        load_clk,
    input  logic        rst_n,
    input  logic [11:0] held,
    input  logic        request,
    output logic        acknowledge,
    output logic [5:0]  wi,
    output logic [5:0]  wq
);

    logic reset_meta;
    logic reset_sync_n;
    logic request_sync;

    always_ff @(posedge load_clk or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
        else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    sync_bit request_synchroniser (
        .clk   (load_clk),
        .rst_n (reset_sync_n),
        .d     (request),
        .q     (request_sync)
    );

    always_ff @(posedge load_clk or negedge reset_sync_n)
        if (!reset_sync_n)                    acknowledge <= 1'b0;
        else if (request_sync != acknowledge) acknowledge <= request_sync;

    // The weights take the reset straight from rst_n, because load_clk only
    // runs once the interpolator has weights. The request and acknowledge
    // stay equal until the synchronised reset has gone, so the weights hold
    // their value across the release and it needs no timing.
    always_ff @(posedge load_clk or negedge rst_n)
        if (!rst_n) begin
            wi <= 6'b011111;
            wq <= 6'b000000;
        end else if (request_sync != acknowledge) begin
            {wi, wq} <= held;
        end

endmodule
