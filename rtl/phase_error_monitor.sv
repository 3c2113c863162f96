// ============================================================================
// phase_error_monitor.sv    32-cycle sum of arbiter decisions
// ============================================================================
module phase_error_monitor #(
    parameter int LENGTH = 32
) (
    input  logic              refclk,
    input  logic              reset_n,
    input  logic              late,
    input  logic              run,
    output logic              sum_done,
    output logic signed [6:0] sum
);

    localparam int COUNTER_WIDTH = $clog2(LENGTH);

    logic                     late_sampled;
    logic [COUNTER_WIDTH-1:0] cycle;
    logic signed [6:0]        accumulator;
    logic signed [6:0]        accumulator_next;

    // The arbiter holds the decision of this cycle's pair while REFCLK is
    // low, so LATE is taken on the falling edge.
    always_ff @(negedge refclk or negedge reset_n)
        if (!reset_n)
            late_sampled <= 1'b0;
        else
            late_sampled <= late;

    assign accumulator_next = late_sampled ? accumulator + 7'sd1 : accumulator - 7'sd1;

    // sum of 2 LATE - 1
    always_ff @(posedge refclk or negedge reset_n)
        if (!reset_n) begin
            cycle       <= '0;
            accumulator <= '0;
            sum_done    <= 1'b0;
            sum         <= '0;
        end else if (!run) begin
            cycle       <= '0;
            accumulator <= '0;
            sum_done    <= 1'b0;
        end else begin
            cycle    <= cycle + 1'b1;
            sum_done <= cycle == COUNTER_WIDTH'(LENGTH - 1);
            if (cycle == COUNTER_WIDTH'(LENGTH - 1)) begin
                sum         <= accumulator_next;
                accumulator <= '0;
            end else begin
                accumulator <= accumulator_next;
            end
        end

endmodule
