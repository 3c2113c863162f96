// ============================================================================
// logic_reset.sv    Unknown outputs of blendt_ctrl after reset
// ============================================================================
`timescale 1ps / 1ps

module logic_reset;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    localparam int REFCLK_HALF    = 2000;
    localparam int FBCLK_HALF     = 833;
    localparam int STEP           = 250;
    localparam int SCRAMBLE_STEPS = 400;
    localparam int RESET_STEPS    = 400;
    localparam int RELEASE_CYCLES = 300;

    localparam int ALL_X         = 0;
    localparam int ALL_Z         = 1;
    localparam int RANDOM        = 2;
    localparam int RANDOM_CLOCKS = 3;
    localparam int FBCLK_STOPPED = 4;
    localparam int PATTERNS      = 5;

    logic        refclk;
    logic        fbclk;
    logic        reset_n;
    logic        late;
    logic [2:0]  address;
    logic        write_enable;
    logic [15:0] write_data;
    logic [15:0] read_data;
    logic        pdn;
    logic        hold;
    logic        pumpen;
    logic        long_reset;
    logic [4:0]  band;
    logic [5:0]  trim;
    logic [1:0]  divsel;
    logic        locked;
    logic        cal_fail;

    integer first_seed;
    integer seed;
    integer unknowns;
    integer checks;

    blendt_ctrl dut (
        .refclk       (refclk),
        .fbclk        (fbclk),
        .reset_n      (reset_n),
        .late         (late),
        .address      (address),
        .write_enable (write_enable),
        .write_data   (write_data),
        .read_data    (read_data),
        .pdn          (pdn),
        .hold         (hold),
        .pumpen       (pumpen),
        .long_reset   (long_reset),
        .band         (band),
        .trim         (trim),
        .divsel       (divsel),
        .locked       (locked),
        .cal_fail     (cal_fail)
    );

    // one bit out of 0, 1, X and Z
    function automatic logic any_bit();
        case ($random(seed) & 3)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic [15:0] any_word();
        logic [15:0] word;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            word[bit_index] = any_bit();
        return word;
    endfunction

    function automatic int unknown_bits(input logic [63:0] value);
        int total;
        total = 0;
        for (int bit_index = 0; bit_index < 64; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                total++;
        return total;
    endfunction

    // every output but read_data, which is counted at each address
    function automatic logic [63:0] outputs();
        return {39'd0, pdn, hold, pumpen, long_reset, band, trim, divsel, locked, cal_fail,
                read_data};
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check_every_address();
        for (int index = 0; index < 8; index++) begin
            address = 3'(index);
            #1;
            unknowns += unknown_bits(outputs());
            checks++;
        end
    endtask

    // every input but the clocks and reset
    task automatic scramble_inputs();
        late         = any_bit();
        address      = {any_bit(), any_bit(), any_bit()};
        write_enable = any_bit();
        write_data   = any_word();
    endtask

    task automatic drive_step(input int pattern, input int time_ps);
        case (pattern)
            ALL_X: begin
                {refclk, fbclk, late, write_enable} = 'x;
                address    = 'x;
                write_data = 'x;
            end
            ALL_Z: begin
                {refclk, fbclk, late, write_enable} = 'z;
                address    = 'z;
                write_data = 'z;
            end
            RANDOM_CLOCKS: begin
                refclk = any_bit();
                fbclk  = any_bit();
                scramble_inputs();
            end
            default: begin
                refclk = (time_ps / REFCLK_HALF) % 2;
                fbclk  = pattern == FBCLK_STOPPED ? 1'b0 : 1'((time_ps / FBCLK_HALF) % 2);
                scramble_inputs();
            end
        endcase
    endtask

    // ------------------------------------------------------------------------
    // One pattern
    // ------------------------------------------------------------------------
    // The pattern starts from a scrambled state with reset_n unknown, holds
    // reset_n low with the pattern on every other input and checks, then
    // releases it with the bus idle while LATE, FBCLK and the data stay
    // scrambled.
    task automatic run_pattern(input int pattern);
        int start_unknowns;
        int start_checks;
        int time_ps;

        start_unknowns = unknowns;
        start_checks   = checks;
        time_ps        = 0;

        reset_n = 1'bx;
        for (int step = 0; step < SCRAMBLE_STEPS; step++) begin
            refclk = (time_ps / REFCLK_HALF) % 2;
            fbclk  = any_bit();
            scramble_inputs();
            #STEP time_ps += STEP;
        end

        reset_n = 1'b0;
        for (int step = 0; step < RESET_STEPS; step++) begin
            drive_step(pattern, time_ps);
            #STEP time_ps += STEP;
        end
        check_every_address();

        // release on a quiet bus
        refclk       = 1'b0;
        write_enable = 1'b0;
        #REFCLK_HALF;
        reset_n = 1'b1;
        for (int cycle = 0; cycle < RELEASE_CYCLES; cycle++) begin
            late       = any_bit();
            write_data = any_word();
            address    = 3'($random(seed) & 7);
            if (pattern != FBCLK_STOPPED)
                fbclk = any_bit();
            #REFCLK_HALF refclk = 1'b1;
            #REFCLK_HALF refclk = 1'b0;
            unknowns += unknown_bits(outputs());
            checks++;
        end
        check_every_address();

        $display("pattern %0d seed %0d checks %0d unknowns %0d", pattern, first_seed,
                 checks - start_checks, unknowns - start_unknowns);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", first_seed)) begin
            $display("logic_reset: no +seed given");
            $fatal(1);
        end
        seed     = first_seed;
        unknowns = 0;
        checks   = 0;
        for (int pattern = 0; pattern < PATTERNS; pattern++)
            run_pattern(pattern);
        $display("total checks %0d unknowns %0d", checks, unknowns);
        $finish(0);
    end

endmodule
