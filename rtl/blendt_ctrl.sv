// ============================================================================
// blendt_ctrl.sv    Calibration sequencer and registers of Blendt
// ============================================================================
module blendt_ctrl (
    input  logic        refclk,
    input  logic        fbclk,
    input  logic        reset_n,
    input  logic        late,
    input  logic [2:0]  address,
    input  logic        write_enable,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    output logic        pdn,
    output logic        hold,
    output logic        pumpen,
    output logic        long_reset,
    output logic [4:0]  band,
    output logic [5:0]  trim,
    output logic [1:0]  divsel,
    output logic        locked,
    output logic        cal_fail
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam logic [2:0] ADDRESS_CTRL   = 3'd0;
    localparam logic [2:0] ADDRESS_BAND   = 3'd1;
    localparam logic [2:0] ADDRESS_TRIM   = 3'd2;
    localparam logic [2:0] ADDRESS_STATUS = 3'd3;
    localparam logic [2:0] ADDRESS_PEM    = 3'd4;
    localparam logic [2:0] ADDRESS_FMON   = 3'd5;

    localparam logic [3:0] OFF         = 4'd0;
    localparam logic [3:0] BIAS        = 4'd1;
    localparam logic [3:0] HOLD        = 4'd2;
    localparam logic [3:0] SEARCH      = 4'd3;
    localparam logic [3:0] PICK        = 4'd4;
    localparam logic [3:0] ACQUIRE     = 4'd5;
    localparam logic [3:0] TRIM_SETTLE = 4'd6;
    localparam logic [3:0] TRIM_SUM    = 4'd7;
    localparam logic [3:0] CONFIRM     = 4'd8;
    localparam logic [3:0] LOCKED      = 4'd9;
    localparam logic [3:0] FAILED      = 4'd10;

    localparam int BIAS_CYCLES        = 64;
    localparam int HOLD_CYCLES        = 128;
    localparam int LONG_SETTLE_CYCLES = 256;
    localparam int STEP_SETTLE_CYCLES = 64;
    localparam int TARGET_COUNT       = 128;
    localparam int LOCK_WINDOWS       = 4;
    localparam int ACQUIRE_WINDOWS    = 16;
    localparam int TRIM_STEP_LIMIT    = 48;
    localparam int REACH_COUNTS       = 8;

    localparam logic [4:0] BAND_MID   = 5'd16;
    localparam logic [5:0] TRIM_MID   = 6'd32;
    localparam logic [3:0] FIRST_STEP = 4'd8;

    // ------------------------------------------------------------------------
    // Declarations
    // ------------------------------------------------------------------------
    logic               refclk_reset_n;

    logic               enable_q;
    logic               manual_q;
    logic               sequence_manual;
    logic               loss_sticky;
    logic               divsel_refused;
    logic               frequency_lock;
    logic [3:0]         state;
    logic [3:0]         state_next;
    logic [8:0]         cycles;
    logic [3:0]         step;
    logic [4:0]         search_start;
    logic [4:0]         kept_band;
    logic [9:0]         kept_distance;
    logic [4:0]         lock_band;
    logic [4:0]         acquire_windows;
    logic [2:0]         in_range;
    logic [2:0]         in_range_next;
    logic               repeated;
    logic [5:0]         trim_steps;
    logic               trim_lowering;
    logic signed [11:0] lock_sum;
    logic signed [11:0] lock_sum_next;
    logic signed [12:0] lock_sum_total;
    logic               monitor_restart;

    logic               window_done;
    logic [9:0]         window_count;
    logic               window_timeout;
    logic               window;
    logic               fast;
    logic [9:0]         distance;
    logic [9:0]         kept_nearer;
    logic               lost;

    logic               pem_done;
    logic signed [6:0]  pem_sum;
    logic               pem_positive;
    logic               trim_end;
    logic               trim_at_limit;
    logic [5:0]         trim_stepped;
    logic               trim_step_taken;

    logic               ctrl_write;
    logic               enable_next;
    logic               begin_sequence;
    logic               divsel_valid;
    logic               divsel_restart;
    logic               codes_writable;
    logic               closing_failed;
    logic               counting;
    logic               next_closed;
    logic               next_trimming;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------
    reset_sync refclk_release (
        .clock    (refclk),
        .reset_n  (reset_n),
        .synced_n (refclk_reset_n)
    );

    // ------------------------------------------------------------------------
    // State groups
    // ------------------------------------------------------------------------
    assign counting      = state == SEARCH || state == PICK || state == ACQUIRE
                        || state == TRIM_SETTLE || state == TRIM_SUM
                        || state == CONFIRM || state == LOCKED;
    assign next_trimming = state_next == TRIM_SETTLE || state_next == TRIM_SUM;
    assign next_closed   = state_next == ACQUIRE || next_trimming
                        || state_next == CONFIRM || state_next == LOCKED;

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    frequency_monitor frequency (
        .refclk         (refclk),
        .fbclk          (fbclk),
        .reset_n        (reset_n),
        .refclk_reset_n (refclk_reset_n),
        .run            (counting),
        .restart        (monitor_restart),
        .window_done    (window_done),
        .count          (window_count),
        .timeout        (window_timeout)
    );

    phase_error_monitor phase_error (
        .refclk   (refclk),
        .reset_n  (refclk_reset_n),
        .late     (late),
        .run      (state == TRIM_SUM),
        .sum_done (pem_done),
        .sum      (pem_sum)
    );

    // ------------------------------------------------------------------------
    // Window results
    // ------------------------------------------------------------------------
    // A window that ends in the cycle of a restart belongs to the old code
    // and is dropped.
    assign window   = window_done && !monitor_restart;
    assign fast     = window_count > 10'(TARGET_COUNT);
    assign distance = fast ? window_count - 10'(TARGET_COUNT)
                           : 10'(TARGET_COUNT) - window_count;

    // A kept code more than REACH_COUNTS from the target at VHALF needs over
    // 6% of tuning from VCTRL, about 50 mV at a kappa of 1.3 /V, so the search
    // fails rather than close the loop outside the pump's window.
    assign kept_nearer = distance < kept_distance ? distance : kept_distance;

    // running sum of count - 128, saturated
    assign lock_sum_total = 13'(lock_sum) + 13'($signed({1'b0, window_count})) - 13'sd128;
    assign lock_sum_next  = lock_sum_total > 13'sd2047  ? 12'sd2047
                          : lock_sum_total < -13'sd2047 ? -12'sd2047
                          : 12'(lock_sum_total);

    assign in_range_next = (lock_sum_next >= -12'sd1 && lock_sum_next <= 12'sd1)
                         ? in_range + 1'b1 : 3'd0;
    assign lost = window && (window_timeout || lock_sum_next >= 12'sd2
                                            || lock_sum_next <= -12'sd2);

    // ------------------------------------------------------------------------
    // Trim decisions
    // ------------------------------------------------------------------------
    // A positive sum means FB late, so DN is too strong and TRIM goes down.
    assign pem_positive  = pem_sum > 7'sd0;
    assign trim_end      = pem_sum == 7'sd0
                        || (trim_steps != 6'd0 && pem_positive != trim_lowering);
    assign trim_stepped  = pem_positive ? (trim == 6'd0  ? trim : trim - 1'b1)
                                        : (trim == 6'd63 ? trim : trim + 1'b1);
    assign trim_at_limit = trim_stepped == 6'd0 || trim_stepped == 6'd63;

    // The step that reaches 0 or 63 is taken, and the one past the step limit
    // is not.
    assign trim_step_taken = state == TRIM_SUM
                          && (state_next == TRIM_SETTLE
                              || (state_next == FAILED && trim_steps != 6'(TRIM_STEP_LIMIT)));

    // ------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------
    assign ctrl_write     = write_enable && address == ADDRESS_CTRL;
    assign enable_next    = ctrl_write ? write_data[0] : enable_q;
    assign begin_sequence = ctrl_write && write_data[0] && (write_data[1] || !enable_q);
    assign divsel_valid   = write_data[3:2] != 2'd3;
    assign divsel_restart = ctrl_write && divsel_valid && write_data[3:2] != divsel
                         && enable_next && state >= SEARCH;
    assign codes_writable = manual_q && (state == OFF || state == FAILED || sequence_manual);

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    assign closing_failed = !sequence_manual && window
                         && in_range_next != 3'(LOCK_WINDOWS)
                         && (window_timeout
                             || acquire_windows == 5'(ACQUIRE_WINDOWS - 1));

    always_comb begin
        state_next = state;
        case (state)
            BIAS:
                if (cycles == '0)
                    state_next = HOLD;
            HOLD:
                if (cycles == '0)
                    state_next = sequence_manual ? ACQUIRE : SEARCH;
            SEARCH:
                if (window) begin
                    if (window_timeout)
                        state_next = FAILED;
                    else if (step == '0)
                        state_next = (fast && band != 5'd31) || (!fast && band != 5'd0)
                                   ? PICK
                                   : distance > 10'(REACH_COUNTS) ? FAILED : ACQUIRE;
                end
            PICK:
                if (window)
                    state_next = window_timeout || kept_nearer > 10'(REACH_COUNTS)
                               ? FAILED : ACQUIRE;
            ACQUIRE:
                if (closing_failed)
                    state_next = repeated ? FAILED : HOLD;
                else if (window && !window_timeout && in_range_next == 3'(LOCK_WINDOWS))
                    state_next = sequence_manual ? LOCKED : TRIM_SETTLE;
            TRIM_SETTLE:
                if (lost)
                    state_next = HOLD;
                else if (cycles == '0)
                    state_next = TRIM_SUM;
            TRIM_SUM:
                if (lost)
                    state_next = HOLD;
                else if (pem_done) begin
                    if (trim_end)
                        state_next = CONFIRM;
                    else if (trim_steps == 6'(TRIM_STEP_LIMIT) || trim_at_limit)
                        state_next = FAILED;
                    else
                        state_next = TRIM_SETTLE;
                end
            CONFIRM:
                if (lost)
                    state_next = HOLD;
                else if (window && in_range_next == 3'(LOCK_WINDOWS))
                    state_next = LOCKED;
            LOCKED:
                if (lost)
                    state_next = sequence_manual ? ACQUIRE : HOLD;
            default:
                state_next = state;
        endcase

        if (divsel_restart)
            state_next = sequence_manual ? ACQUIRE : HOLD;
        if (begin_sequence)
            state_next = BIAS;
        if (!enable_next)
            state_next = OFF;
    end

    always_ff @(posedge refclk or negedge refclk_reset_n)
        if (!refclk_reset_n) begin
            state           <= OFF;
            sequence_manual <= 1'b0;
            cycles          <= '0;
            step            <= '0;
            search_start    <= BAND_MID;
            kept_band       <= BAND_MID;
            kept_distance   <= '0;
            lock_band       <= BAND_MID;
            acquire_windows <= '0;
            in_range        <= '0;
            repeated        <= 1'b0;
            trim_steps      <= '0;
            trim_lowering   <= 1'b0;
            lock_sum        <= '0;
            monitor_restart <= 1'b0;
            band            <= BAND_MID;
            trim            <= TRIM_MID;
            loss_sticky     <= 1'b0;
            cal_fail        <= 1'b0;
            frequency_lock  <= 1'b0;
            locked          <= 1'b0;
            pdn             <= 1'b1;
            hold            <= 1'b1;
            pumpen          <= 1'b0;
            long_reset      <= 1'b0;
        end else begin
            state           <= state_next;
            monitor_restart <= 1'b0;
            if (cycles != '0)
                cycles <= cycles - 1'b1;

            // calibration codes from the bus
            if (write_enable && address == ADDRESS_BAND && codes_writable)
                band <= write_data[4:0];
            if (write_enable && address == ADDRESS_TRIM && codes_writable)
                trim <= write_data[5:0];

            // in-state work
            case (state)
                SEARCH:
                    if (window && !window_timeout) begin
                        if (step != '0) begin
                            if (fast)
                                band <= 6'(band) + 6'(step) > 6'd31 ? 5'd31 : band + 5'(step);
                            else
                                band <= band < 5'(step) ? 5'd0 : band - 5'(step);
                            step            <= step >> 1;
                            monitor_restart <= 1'b1;
                        end else begin
                            kept_band     <= band;
                            kept_distance <= distance;
                            if (fast && band != 5'd31)
                                band <= band + 1'b1;
                            else if (!fast && band != 5'd0)
                                band <= band - 1'b1;
                        end
                    end
                PICK:
                    if (window && !window_timeout && distance >= kept_distance)
                        band <= kept_band;
                ACQUIRE, CONFIRM, LOCKED:
                    if (window) begin
                        lock_sum        <= lock_sum_next;
                        in_range        <= in_range_next;
                        acquire_windows <= acquire_windows + 1'b1;
                    end
                TRIM_SETTLE:
                    if (window)
                        lock_sum <= lock_sum_next;
                TRIM_SUM: begin
                    if (window)
                        lock_sum <= lock_sum_next;
                    if (trim_step_taken) begin
                        trim          <= trim_stepped;
                        trim_lowering <= pem_positive;
                        trim_steps    <= trim_steps + 1'b1;
                    end
                end
                default: ;
            endcase

            // entry to a state
            if (state_next != state || divsel_restart || begin_sequence) begin
                case (state_next)
                    BIAS: begin
                        cycles          <= 9'(BIAS_CYCLES - 1);
                        sequence_manual <= write_data[4];
                        repeated        <= 1'b0;
                        search_start    <= BAND_MID;
                        if (!write_data[4])
                            trim <= TRIM_MID;
                    end
                    HOLD: begin
                        cycles <= 9'(HOLD_CYCLES - 1);
                        if (state == ACQUIRE && !divsel_restart) begin
                            repeated     <= 1'b1;
                            search_start <= BAND_MID;
                        end else if (state != BIAS) begin
                            repeated     <= 1'b0;
                            search_start <= lock_band;
                        end
                    end
                    SEARCH: begin
                        band <= search_start;
                        step <= FIRST_STEP;
                    end
                    ACQUIRE: begin
                        lock_sum        <= '0;
                        in_range        <= '0;
                        acquire_windows <= '0;
                        monitor_restart <= 1'b1;
                    end
                    PICK:
                        monitor_restart <= 1'b1;
                    TRIM_SETTLE: begin
                        cycles <= state == ACQUIRE ? 9'(LONG_SETTLE_CYCLES - 1)
                                                   : 9'(STEP_SETTLE_CYCLES - 1);
                        if (state == ACQUIRE)
                            trim_steps <= '0;
                    end
                    CONFIRM:
                        in_range <= '0;
                    LOCKED:
                        lock_band <= band;
                    default: ;
                endcase
            end

            // status flags
            if (lost && state >= TRIM_SETTLE && state <= LOCKED && !divsel_restart
                     && !begin_sequence && enable_next)
                loss_sticky <= 1'b1;
            else if (write_enable && address == ADDRESS_STATUS && write_data[1])
                loss_sticky <= 1'b0;

            if (begin_sequence || divsel_restart)
                cal_fail <= 1'b0;
            else if (state_next == FAILED && state != FAILED)
                cal_fail <= 1'b1;

            frequency_lock <= next_closed && state_next != ACQUIRE;
            locked         <= state_next == LOCKED;

            // analog controls
            pdn        <= state_next == OFF;
            hold       <= !next_closed;
            pumpen     <= next_closed;
            long_reset <= next_trimming;
        end

    // ------------------------------------------------------------------------
    // Control register
    // ------------------------------------------------------------------------
    always_ff @(posedge refclk or negedge refclk_reset_n)
        if (!refclk_reset_n) begin
            enable_q       <= 1'b0;
            manual_q       <= 1'b0;
            divsel         <= 2'd2;
            divsel_refused <= 1'b0;
        end else begin
            if (ctrl_write) begin
                enable_q <= write_data[0];
                manual_q <= write_data[4];
                if (divsel_valid)
                    divsel <= write_data[3:2];
            end

            if (ctrl_write && !divsel_valid)
                divsel_refused <= 1'b1;
            else if (write_enable && address == ADDRESS_STATUS && write_data[3])
                divsel_refused <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // Read
    // ------------------------------------------------------------------------
    always_comb
        case (address)
            ADDRESS_CTRL:   read_data = {11'd0, manual_q, divsel, 1'b0, enable_q};
            ADDRESS_BAND:   read_data = {11'd0, band};
            ADDRESS_TRIM:   read_data = {10'd0, trim};
            ADDRESS_STATUS: read_data = {4'd0, state, 3'd0, frequency_lock, divsel_refused,
                                         cal_fail, loss_sticky, locked};
            ADDRESS_PEM:    read_data = {9'd0, pem_sum};
            ADDRESS_FMON:   read_data = {window_timeout, 5'd0, window_count};
            default:        read_data = 16'd0;
        endcase

endmodule
