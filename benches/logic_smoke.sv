// ============================================================================
// logic_smoke.sv    Directed calibration cases of blendt_ctrl
// ============================================================================
`timescale 1ps / 1ps

module logic_smoke;

    // ------------------------------------------------------------------------
    // Loop stand-in
    // ------------------------------------------------------------------------
    // The ring counts count_at_zero * exp(-BAND_SLOPE * band) per window at
    // VHALF, so band 19 is nearest 128. With the loop closed on a band within
    // CAPTURE counts of 128, FBCLK follows REFCLK fb_delay late; otherwise it
    // runs free. LATE is 1 (FB late, DN too strong) from trim `balance` up.
    localparam int  REFCLK_HALF = 2000;
    localparam real BAND_SLOPE  = 0.045;
    localparam real CAPTURE     = 6.0;
    localparam int  BEST_BAND   = 19;

    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] HOLD    = 4'd2;
    localparam logic [3:0] SEARCH  = 4'd3;
    localparam logic [3:0] ACQUIRE = 4'd5;
    localparam logic [3:0] LOCKED  = 4'd9;
    localparam logic [3:0] FAILED  = 4'd10;

    logic        refclk        = 1'b0;
    logic        fbclk_free    = 1'b0;
    logic        fbclk_locked  = 1'b0;
    logic        fbclk;
    logic        fb_stopped    = 1'b0;
    logic        captured;
    logic        reset_n       = 1'b0;
    logic        late          = 1'b0;
    logic [2:0]  address       = 3'd0;
    logic        write_enable  = 1'b0;
    logic [15:0] write_data    = 16'd0;
    logic [15:0] read_data;
    logic        pdn, hold, pumpen, long_reset, locked, cal_fail;
    logic [4:0]  band;
    logic [5:0]  trim;
    logic [1:0]  divsel;

    real         count_at_zero = 300.0;
    integer      balance       = 41;
    integer      fb_delay      = 20;
    integer      cycle         = 0;
    integer      checks        = 0;
    integer      failures      = 0;
    logic [3:0]  state;
    logic        trace         = 1'b1;
    logic [3:0]  traced_state  = 4'd0;

    blendt_ctrl dut (
        .refclk, .fbclk, .reset_n, .late, .address, .write_enable, .write_data, .read_data,
        .pdn, .hold, .pumpen, .long_reset, .band, .trim, .divsel, .locked, .cal_fail
    );

    always #REFCLK_HALF refclk = ~refclk;
    always @(posedge refclk) cycle <= cycle + 1;

    function automatic real window_count(input logic [4:0] code);
        return count_at_zero * $exp(-BAND_SLOPE * code);
    endfunction

    always @(band or pumpen or hold or count_at_zero)
        captured = pumpen && !hold && window_count(band) - 128.0 <= CAPTURE
                                   && 128.0 - window_count(band) <= CAPTURE;

    always begin
        #(REFCLK_HALF * 128.0 / window_count(band));
        fbclk_free = ~fbclk_free;
    end

    always @(refclk)
        fbclk_locked <= #fb_delay refclk;

    assign fbclk = fb_stopped ? 1'b0 : captured ? fbclk_locked : fbclk_free;

    always @(posedge refclk)
        late <= trim >= balance;

    // state changes of the first calibration
    always @(negedge refclk)
        if (trace && dut.state != traced_state) begin
            $display("state %0d at cycle %0d", dut.state, cycle);
            traced_state <= dut.state;
        end

    // ------------------------------------------------------------------------
    // Bus
    // ------------------------------------------------------------------------
    task automatic write_register(input logic [2:0] where, input logic [15:0] value);
        @(negedge refclk);
        address      = where;
        write_data   = value;
        write_enable = 1'b1;
        @(negedge refclk);
        write_enable = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] where, output logic [15:0] value);
        address = where;
        #1 value = read_data;
    endtask

    task automatic check(input string name, input logic condition);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s at cycle %0d", name, cycle);
        end
    endtask

    // cycles until the state reads `target`, at most `limit`
    task automatic wait_state(input logic [3:0] target, input int limit, output int waited);
        logic [15:0] value;
        waited = 0;
        read_register(3'd3, value);
        while (value[11:8] != target && waited < limit) begin
            @(negedge refclk);
            waited++;
            read_register(3'd3, value);
        end
        state = value[11:8];
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    int          waited;
    int          bias_start;
    logic [15:0] status;

    initial begin
        #(10 * REFCLK_HALF) reset_n = 1'b1;
        repeat (4) @(negedge refclk);

        // out of reset
        check("reset outputs", pdn && hold && !pumpen && !long_reset && trim == 6'd32
                               && divsel == 2'd2 && !locked && !cal_fail);

        // calibration on a good ring
        write_register(3'd0, 16'h000b);
        wait_state(BIAS, 4, waited);
        bias_start = cycle;
        check("pdn falls", !pdn && hold && !pumpen);
        wait_state(HOLD, 100, waited);
        check("bias settling 64 cycles", waited >= 63 && waited <= 65);
        wait_state(SEARCH, 200, waited);
        check("hold settling 128 cycles", waited >= 127 && waited <= 129);
        wait_state(ACQUIRE, 2000, waited);
        check("search ends", state == ACQUIRE);
        check("band nearest 128", band == 5'(BEST_BAND));
        check("loop closed", !hold && pumpen);
        wait_state(LOCKED, 6000, waited);
        check("lock", locked && state == LOCKED && !cal_fail);
        check("trim at balance", trim == 6'(balance));
        check("long down", !long_reset);
        read_register(3'd3, status);
        check("status lock and frequency lock", status[0] && status[4] && !status[1]);
        read_register(3'd4, status);
        check("last sum +32 at the reversal", status == 16'd32);
        read_register(3'd5, status);
        check("window count at lock", status[9:0] >= 10'd127 && status[9:0] <= 10'd129
                                      && !status[15]);
        trace = 1'b0;
        $display("calibration locked after %0d cycles, band %0d, trim %0d", cycle - bias_start,
                 band, trim);

        // lock holds
        repeat (40 * 128) @(negedge refclk);
        check("lock holds", locked);

        // FB edges on and near the REFCLK edges for 100 windows each
        fb_delay = 5;
        repeat (100 * 128) @(negedge refclk);
        fb_delay = 0;
        repeat (100 * 128) @(negedge refclk);
        read_register(3'd3, status);
        check("lock holds with FB 5 and 0 ps late", locked && !status[1]);
        fb_delay = 20;

        // codes refused while calibrated
        write_register(3'd1, 16'd3);
        check("band write refused", band == 5'(BEST_BAND));

        // refused ratio
        write_register(3'd0, 16'h000d);
        read_register(3'd3, status);
        check("divsel 3 refused", divsel == 2'd2 && status[3] && locked);
        write_register(3'd3, 16'h0008);
        read_register(3'd3, status);
        check("refused flag cleared", !status[3]);

        // loss of lock
        fb_stopped = 1'b1;
        repeat (200) @(negedge refclk);
        fb_stopped = 1'b0;
        read_register(3'd3, status);
        check("loss of lock", !locked && status[1]);
        wait_state(LOCKED, 8000, waited);
        check("relock", locked && band == 5'(BEST_BAND));
        read_register(3'd3, status);
        check("loss flag sticky", status[1]);
        write_register(3'd3, 16'h0002);
        read_register(3'd3, status);
        check("loss flag cleared", !status[1]);

        // new ratio restarts the search from the band of the last lock
        write_register(3'd0, 16'h0005);
        read_register(3'd3, status);
        check("new ratio restarts", divsel == 2'd1 && status[11:8] == HOLD && hold && !locked);
        wait_state(SEARCH, 200, waited);
        @(negedge refclk);
        check("search starts at the last lock's band", state == SEARCH && band == 5'(BEST_BAND));
        wait_state(LOCKED, 8000, waited);
        check("relock on new ratio", locked && band == 5'(BEST_BAND));

        // power down
        write_register(3'd0, 16'h0004);
        @(negedge refclk);
        check("power down", pdn && hold && !pumpen && !long_reset && !locked);

        // manual mode
        write_register(3'd0, 16'h0010);
        write_register(3'd1, 16'd18);
        write_register(3'd2, 16'd44);
        check("manual codes accepted", band == 5'd18 && trim == 6'd44);
        write_register(3'd0, 16'h0013);
        wait_state(LOCKED, 2000, waited);
        check("manual lock", locked && band == 5'd18 && trim == 6'd44);
        write_register(3'd0, 16'h0000);

        // a trim of 24 steps down outlasts 16 windows
        balance = 9;
        write_register(3'd0, 16'h0003);
        wait_state(LOCKED, 8000, waited);
        check("long trim locks", locked && !cal_fail && trim == 6'd8);

        // a balance out of the trim's reach
        balance = 70;
        write_register(3'd0, 16'h0003);
        wait_state(FAILED, 8000, waited);
        check("trim reaches 63", cal_fail && !locked && trim == 6'd63 && !long_reset);

        // a ring too slow on every band cannot be calibrated
        count_at_zero = 100.0;
        write_register(3'd0, 16'h0003);
        wait_state(FAILED, 20000, waited);
        check("cal_fail", cal_fail && state == FAILED && !locked);
        check("failed search ends at band 0", band == 5'd0);

        // FBCLK stopped during the search
        count_at_zero = 300.0;
        fb_stopped    = 1'b1;
        write_register(3'd0, 16'h0003);
        wait_state(FAILED, 2000, waited);
        read_register(3'd5, status);
        check("timeout in the search fails", cal_fail && state == FAILED && status[15]);
        fb_stopped = 1'b0;

        $display("smoke checks %0d failures %0d", checks, failures);
        if (failures != 0)
            $fatal(1);
        $finish(0);
    end

endmodule
