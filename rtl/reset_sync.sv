// ============================================================================
// reset_sync.sv    Asynchronous-assert, synchronous-release reset
// ============================================================================
module reset_sync (
    input  logic clock,
    input  logic reset_n,
    output logic synced_n
);

    logic first_n;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            first_n  <= 1'b0;
            synced_n <= 1'b0;
        end else begin
            first_n  <= 1'b1;
            synced_n <= first_n;
        end

endmodule
