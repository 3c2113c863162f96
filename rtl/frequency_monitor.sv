// ============================================================================
// frequency_monitor.sv    FBCLK edge count over REFCLK windows
// ============================================================================
module frequency_monitor #(
    parameter int WIDTH  = 10,
    parameter int WINDOW = 128,
    parameter int SETTLE = 8
) (
    input  logic             refclk,
    input  logic             fbclk,
    input  logic             reset_n,
    input  logic             refclk_reset_n,
    input  logic             run,
    input  logic             restart,
    output logic             window_done,
    output logic [WIDTH-1:0] count,
    output logic             timeout
);

    localparam int TIMER_WIDTH = $clog2(WINDOW);

    logic [WIDTH-1:0]       gray;
    logic [WIDTH-1:0]       gray_meta;
    logic [WIDTH-1:0]       gray_synced;
    logic [WIDTH-1:0]       sample;
    logic [WIDTH-1:0]       previous;
    logic [WIDTH-1:0]       difference;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   primed;
    logic                   seam;

    // ------------------------------------------------------------------------
    // FBCLK domain
    // ------------------------------------------------------------------------
    gray_counter #(.WIDTH(WIDTH)) counter (
        .fbclk   (fbclk),
        .reset_n (reset_n),
        .gray    (gray)
    );

    // ------------------------------------------------------------------------
    // Two flops per bit into REFCLK
    // ------------------------------------------------------------------------
    // Only one bit of a Gray code moves per FBCLK edge, so a bit caught
    // changing resolves to either neighbour and never to a third value.
    always_ff @(posedge refclk or negedge refclk_reset_n)
        if (!refclk_reset_n) begin
            gray_meta   <= '0;
            gray_synced <= '0;
        end else begin
            gray_meta   <= gray;
            gray_synced <= gray_meta;
        end

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            gray_to_binary[bit_index] = ^(code >> bit_index);
    endfunction

    assign sample     = gray_to_binary(gray_synced);
    assign difference = sample - previous;
    assign seam       = timer == TIMER_WIDTH'(WINDOW - 1);

    // ------------------------------------------------------------------------
    // Windows
    // ------------------------------------------------------------------------
    // After a restart the first seam comes SETTLE cycles later and only takes
    // the base sample, so the code change and the synchroniser's latency fall
    // outside the first counted window. Later windows run back to back and
    // share their seams, so their counts add up exactly.
    always_ff @(posedge refclk or negedge refclk_reset_n)
        if (!refclk_reset_n) begin
            timer       <= TIMER_WIDTH'(WINDOW - SETTLE);
            primed      <= 1'b0;
            previous    <= '0;
            window_done <= 1'b0;
            count       <= '0;
            timeout     <= 1'b0;
        end else if (!run || restart) begin
            timer       <= TIMER_WIDTH'(WINDOW - SETTLE);
            primed      <= 1'b0;
            window_done <= 1'b0;
        end else begin
            timer       <= timer + 1'b1;
            window_done <= seam && primed;
            if (seam) begin
                previous <= sample;
                primed   <= 1'b1;
                if (primed) begin
                    count   <= difference;
                    timeout <= difference == '0;
                end
            end
        end

endmodule
