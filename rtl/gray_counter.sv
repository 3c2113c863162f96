// ============================================================================
// gray_counter.sv    Free-running Gray-coded FBCLK counter
// ============================================================================
module gray_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fbclk,
    input  logic             reset_n,
    output logic [WIDTH-1:0] gray
);

    logic             release_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    // The counter leaves reset on its own clock, so a release close to an
    // FBCLK edge cannot split its bits.
    reset_sync release_sync (
        .clock    (fbclk),
        .reset_n  (reset_n),
        .synced_n (release_n)
    );

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            gray_to_binary[bit_index] = ^(code >> bit_index);
    endfunction

    // next code
    assign binary      = gray_to_binary(gray);
    assign binary_next = binary + 1'b1;

    always_ff @(posedge fbclk or negedge release_n)
        if (!release_n)
            gray <= '0;
        else
            gray <= binary_next ^ (binary_next >> 1);

endmodule
