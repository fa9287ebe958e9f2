// -----------------------------------------------------------------------------
// pll_ctrl.sv   sequencer, band search, restart calibration and standby
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,

    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,

    output logic [2:0]  band,
    output logic [3:0]  m,
    output logic [2:0]  icp,
    output logic        cp_en,
    output logic        hold,
    output logic        preset,
    output logic        osc_en,
    output logic        div_rst,
    output logic [4:0]  delay_code,
    input  logic        early
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [2:0]  ADDR_CTRL      = 3'd0;
    localparam logic [2:0]  ADDR_RATIO     = 3'd1;
    localparam logic [2:0]  ADDR_BAND      = 3'd2;
    localparam logic [2:0]  ADDR_PUMP      = 3'd3;
    localparam logic [2:0]  ADDR_STATUS    = 3'd4;
    localparam logic [2:0]  ADDR_LIMIT     = 3'd5;
    localparam logic [2:0]  ADDR_RESTART   = 3'd6;

    localparam logic [3:0]  RATIO_RESET    = 4'd10;
    localparam logic [2:0]  BAND_START     = 3'd4;
    localparam logic [2:0]  PUMP_CODE      = 3'd1;
    localparam logic [15:0] LIMIT_RESET    = 16'd40;     // 40 x 64 periods, 10.24 us

    localparam logic [8:0]  START_CYCLES   = 9'd25;      // bias and ring start, 100 ns
    localparam logic [5:0]  SETTLE_CYCLES  = 6'd8;
    localparam logic [5:0]  WINDOW_CYCLES  = 6'd32;
    localparam logic [8:0]  ACQUIRE_CYCLES = 9'd500;     // 2 us to lock
    localparam logic [5:0]  ACQUIRE_DELAY  = 6'd3;       // divider release and count lag
    localparam logic [2:0]  STOP_CYCLES    = 3'd4;       // fb silent this long is a loss
    localparam logic [8:0]  WAKE_CYCLES    = 9'd6;       // follower offset decay, 24 ns
    localparam logic [1:0]  LOCK_WINDOWS   = 2'd2;
    localparam logic [1:0]  SEARCH_LIMIT   = 2'd2;
    localparam logic [7:0]  TARGET         = 8'd32;

    // Restart calibration. Each test restart lasts CAL_TEST_CYCLES periods,
    // pump off, hold open, ring stopped, WAKE_CYCLES with hold closed and the
    // ring stopped, then CAL_SETTLE_CYCLES from the release edge to the next
    // test. From the end of the first good lock window to lock flagged,
    //   WINDOW_CYCLES + CAL_TESTS * CAL_TEST_CYCLES
    //     + ACQUIRE_DELAY + LOCK_WINDOWS * WINDOW_CYCLES
    //   = 32 + 5 * 41 + 3 + 2 * 32 = 304 periods, 1216 ns,
    // when every window counts 32, against 32 periods without calibration.
    localparam logic [4:0]  CODE_RESET        = 5'd16;      // middle of the line
    localparam logic [4:0]  CODE_LAST         = 5'd31;      // longest delay
    localparam logic [2:0]  CAL_TESTS         = 3'd5;       // one a code bit
    localparam logic [8:0]  CAL_SETTLE_CYCLES = 9'd32;      // held voltage back at lock
    localparam logic [8:0]  CAL_TEST_CYCLES   = 9'd3 + WAKE_CYCLES + CAL_SETTLE_CYCLES;
    // The release leaves the IP's flops on rising edge R, one period after
    // the release falls out of the falling-edge bank at R - T/2. The first
    // fb edge comes near R + T + D, D under 1 ns, and the sampler holds that
    // comparison until the second fb edge near R + 2T + D. The synchroniser's
    // first flop takes it at R + 2T and its second at R + 3T, where it stays
    // until R + 4T, so the reading is taken on the falling edge R + 3.5T, the
    // fourth after the one that issues the release.
    localparam logic [2:0]  READ_EDGES        = 3'd4;

    // bit k set when pump code k is accepted, the codes the model judges
    localparam logic [7:0]  ACCEPTED_PUMP_CODES = 8'b0000_0010;

    typedef enum logic [3:0] {
        OFF     = 4'd0,
        START   = 4'd1,
        SEARCH  = 4'd2,
        RESTART = 4'd3,
        ACQUIRE = 4'd4,
        LOCKED  = 4'd5,
        SB_PUMP = 4'd6,
        SB_HOLD = 4'd7,
        STANDBY = 4'd8,
        WAKE     = 4'd9,
        FAIL     = 4'd10,
        CAL_PUMP = 4'd11,
        CAL_HOLD = 4'd12,
        CAL_STOP = 4'd13,
        CAL_WAIT = 4'd14,
        CAL_RUN  = 4'd15
    } state_t;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    logic reset_meta, resetn;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) {resetn, reset_meta} <= 2'b00;
        else        {resetn, reset_meta} <= {reset_meta, 1'b1};

    // -------------------------------------------------------------------------
    // Register block, rising edge
    // -------------------------------------------------------------------------

    logic        enable, standby, manual_band, manual_pump;
    logic [3:0]  ratio;
    logic [2:0]  band_manual;
    logic [23:0] pump_table;
    logic [2:0]  pump_manual;
    logic [15:0] standby_limit;
    logic        force_request, loss_clear;
    logic        write_accepted, write_rejected;

    state_t      state;
    logic        locked, loss_sticky, cal_fail;
    logic [1:0]  searches;
    logic [7:0]  band_count;
    logic [4:0]  code, code_pending;
    logic        reading, reading_valid, at_limit;

    function automatic logic codes_accepted(input logic [26:0] codes);
        logic accepted;
        accepted = 1'b1;
        for (int index = 0; index < 9; index++)
            accepted = accepted && ACCEPTED_PUMP_CODES[codes[3 * index +: 3]];
        return accepted;
    endfunction

    // Any bit a register leaves undefined, a ratio outside 5 to 10, a pump
    // code outside the accepted set, an address without a register or the
    // read-only RESTART rejects the whole write. STATUS ignores its read-only
    // bits, so that a read value written back clears only what it meant to.
    wire control_valid = reg_wdata[31:5] == '0;
    wire ratio_valid   = reg_wdata >= 32'd5 && reg_wdata <= 32'd10;
    wire band_valid    = reg_wdata[31:3] == '0;
    wire pump_valid    = reg_wdata[31:27] == '0 && codes_accepted(reg_wdata[26:0]);
    wire limit_valid   = reg_wdata[31:16] == '0;

    always_comb
        case (reg_addr)
            ADDR_CTRL:   write_accepted = control_valid;
            ADDR_RATIO:  write_accepted = ratio_valid;
            ADDR_BAND:   write_accepted = band_valid;
            ADDR_PUMP:   write_accepted = pump_valid;
            ADDR_STATUS: write_accepted = 1'b1;
            ADDR_LIMIT:  write_accepted = limit_valid;
            default:     write_accepted = 1'b0;
        endcase

    wire write = reg_we && write_accepted;

    always_ff @(posedge ref_clk or negedge resetn)
        if (!resetn) begin
            enable         <= 1'b0;
            standby        <= 1'b0;
            manual_band    <= 1'b0;
            manual_pump    <= 1'b0;
            ratio          <= RATIO_RESET;
            band_manual    <= BAND_START;
            pump_table     <= {8{PUMP_CODE}};
            pump_manual    <= PUMP_CODE;
            standby_limit  <= LIMIT_RESET;
            force_request  <= 1'b0;
            loss_clear     <= 1'b0;
            write_rejected <= 1'b0;
        end else begin
            force_request  <= write && reg_addr == ADDR_CTRL && reg_wdata[2];
            loss_clear     <= write && reg_addr == ADDR_STATUS && reg_wdata[1];
            if (reg_we && !write_accepted)
                write_rejected <= 1'b1;
            else if (write && reg_addr == ADDR_STATUS && reg_wdata[3])
                write_rejected <= 1'b0;
            if (write)
                case (reg_addr)
                    ADDR_CTRL: begin
                        enable      <= reg_wdata[0];
                        standby     <= reg_wdata[1];
                        manual_band <= reg_wdata[3];
                        manual_pump <= reg_wdata[4];
                    end
                    ADDR_RATIO:
                        ratio <= reg_wdata[3:0];
                    ADDR_BAND:
                        band_manual <= reg_wdata[2:0];
                    ADDR_PUMP: begin
                        pump_table  <= reg_wdata[23:0];
                        pump_manual <= reg_wdata[26:24];
                    end
                    ADDR_LIMIT:
                        standby_limit <= reg_wdata[15:0];
                    default: ;
                endcase
        end

    // Read back, one period after the address. RESTART holds the code in
    // use, the pending code, the last reading (early), its valid bit and
    // at_limit, from bit 0 up.
    always_ff @(posedge ref_clk or negedge resetn)
        if (!resetn) reg_rdata <= '0;
        else
            case (reg_addr)
                ADDR_CTRL:   reg_rdata <= {27'd0, manual_pump, manual_band, 1'b0, standby, enable};
                ADDR_RATIO:  reg_rdata <= {28'd0, ratio};
                ADDR_BAND:   reg_rdata <= {16'd0, band_count, 5'd0, band};
                ADDR_PUMP:   reg_rdata <= {5'd0, pump_manual, pump_table};
                ADDR_STATUS: reg_rdata <= {22'd0, searches, state, write_rejected, cal_fail, loss_sticky, locked};
                ADDR_LIMIT:  reg_rdata <= {16'd0, standby_limit};
                ADDR_RESTART: reg_rdata <= {19'd0, at_limit, reading_valid, reading, code_pending, code};
                default:     reg_rdata <= '0;
            endcase

    // -------------------------------------------------------------------------
    // Feedback counter, fb domain
    // -------------------------------------------------------------------------

    // The reset is released without regard to fb, because only differences of
    // the count are used.
    logic [7:0] fb_binary, fb_gray;
    wire  [7:0] fb_binary_next = fb_binary + 8'd1;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end

    // Sampled on the falling reference edge, half a period from the locked fb
    // edges, so that a locked count never races its window boundary.
    logic [7:0] gray_meta, gray_sync;

    always_ff @(negedge ref_clk or negedge resetn)
        if (!resetn) {gray_sync, gray_meta} <= '0;
        else         {gray_sync, gray_meta} <= {gray_meta, fb_gray};

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary = gray;
        for (int shift = 1; shift < 8; shift++)
            binary = binary ^ (gray >> shift);
        return binary;
    endfunction

    wire [7:0] fb_count = gray_to_binary(gray_sync);

    // -------------------------------------------------------------------------
    // Sampler synchroniser, rising edge
    // -------------------------------------------------------------------------

    logic early_meta, early_sync;

    always_ff @(posedge ref_clk or negedge resetn)
        if (!resetn) {early_sync, early_meta} <= 2'b00;
        else         {early_sync, early_meta} <= {early_meta, early};

    // -------------------------------------------------------------------------
    // Sequencer state
    // -------------------------------------------------------------------------

    logic [8:0]  timer, held;
    logic [5:0]  tick;
    logic [7:0]  window_start, last_count;
    logic [2:0]  silent;
    logic [1:0]  good_windows;
    logic [1:0]  step;
    logic [2:0]  trial, band_run;
    logic        low_valid, high_valid;
    logic [2:0]  low_band, high_band;
    logic [7:0]  low_count, high_count;
    logic [3:0]  ratio_run, ratio_band;
    logic [5:0]  standby_prescale;
    logic [15:0] standby_units;
    logic        calibrate, cal_settling;
    logic [2:0]  cal_bit;
    logic [4:0]  cal_code;
    logic        cal_all_early, cal_all_late;
    logic        read_armed;
    logic [2:0]  read_edge;

    state_t      state_next;
    logic [8:0]  timer_next, held_next;
    logic [5:0]  tick_next;
    logic [7:0]  window_start_next;
    logic [1:0]  good_windows_next, step_next, searches_next;
    logic [2:0]  trial_next, band_run_next;
    logic        low_valid_next, high_valid_next;
    logic [2:0]  low_band_next, high_band_next;
    logic [7:0]  low_count_next, high_count_next, band_count_next;
    logic [3:0]  ratio_run_next, ratio_band_next;
    logic [5:0]  standby_prescale_next;
    logic [15:0] standby_units_next;
    logic        locked_next, loss_sticky_next, cal_fail_next;
    logic        calibrate_next, cal_settling_next, cal_all_early_next, cal_all_late_next;
    logic [2:0]  cal_bit_next;
    logic [4:0]  cal_code_next, code_next, code_pending_next;
    logic        reading_next, reading_valid_next, at_limit_next;
    logic        read_armed_next;
    logic [2:0]  read_edge_next;

    // -------------------------------------------------------------------------
    // Window count and decisions
    // -------------------------------------------------------------------------

    wire [7:0] count_now  = fb_count - window_start;
    wire       count_slow = count_now < TARGET;
    wire       counted    = tick == SETTLE_CYCLES + WINDOW_CYCLES - 6'd1;
    wire       window_end = tick == WINDOW_CYCLES - 6'd1;
    wire       fb_stopped = silent == STOP_CYCLES;
    wire       timed_out  = timer >= ACQUIRE_CYCLES - 9'd1;
    wire       held_long  = held >= ACQUIRE_CYCLES;

    // A new ratio stays in the stored band while the band's vmid frequency is
    // within an eighth of the new target, well inside its 1.6:1 of tuning.
    wire [11:0] band_frequency   = band_count * ratio_band;
    wire [11:0] target_frequency = {3'd0, ratio, 5'd0};
    wire [11:0] frequency_error  = band_frequency > target_frequency
                                 ? band_frequency - target_frequency
                                 : target_frequency - band_frequency;
    wire        in_band          = manual_band || frequency_error <= {6'd0, ratio, 2'd0};
    wire        over_limit       = standby_units > standby_limit;

    // calibration trial and the reading's moment
    wire [4:0]  cal_mask         = 5'd1 << cal_bit;
    wire [4:0]  cal_trial        = cal_code | cal_mask;
    wire        read_now         = read_armed && read_edge == READ_EDGES - 3'd1;

    // bracket after this count
    logic       bracket_low_valid, bracket_high_valid;
    logic [2:0] bracket_low_band, bracket_high_band;
    logic [7:0] bracket_low_count, bracket_high_count;
    logic       lower_nearer;

    always_comb begin
        bracket_low_valid  = low_valid  || count_slow;
        bracket_low_band   = count_slow ? trial : low_band;
        bracket_low_count  = count_slow ? count_now : low_count;
        bracket_high_valid = high_valid || !count_slow;
        bracket_high_band  = count_slow ? high_band : trial;
        bracket_high_count = count_slow ? high_count : count_now;
        lower_nearer = TARGET - bracket_low_count <= bracket_high_count - TARGET;
    end

    // -------------------------------------------------------------------------
    // Sequencer, next state
    // -------------------------------------------------------------------------

    // moves that several states share, applied after the state's own case
    logic to_start, to_acquire, to_resume, to_retry, take_requests;

    always_comb begin
        state_next            = state;
        timer_next            = &timer ? timer : timer + 9'd1;
        held_next             = &held ? held : held + 9'd1;
        tick_next             = tick + 6'd1;
        window_start_next     = window_start;
        good_windows_next     = good_windows;
        step_next             = step;
        trial_next            = trial;
        band_run_next         = band_run;
        low_valid_next        = low_valid;
        high_valid_next       = high_valid;
        low_band_next         = low_band;
        high_band_next        = high_band;
        low_count_next        = low_count;
        high_count_next       = high_count;
        band_count_next       = band_count;
        ratio_run_next        = ratio_run;
        ratio_band_next       = ratio_band;
        standby_prescale_next = standby_prescale;
        standby_units_next    = standby_units;
        searches_next         = searches;
        locked_next           = locked;
        loss_sticky_next      = loss_sticky && !loss_clear;
        cal_fail_next         = cal_fail;
        calibrate_next        = calibrate;
        cal_settling_next     = cal_settling;
        cal_bit_next          = cal_bit;
        cal_code_next         = cal_code;
        cal_all_early_next    = cal_all_early;
        cal_all_late_next     = cal_all_late;
        code_next             = code;
        code_pending_next     = code_pending;
        reading_next          = reading;
        reading_valid_next    = reading_valid;
        at_limit_next         = at_limit;
        read_armed_next       = read_armed;
        read_edge_next        = &read_edge ? read_edge : read_edge + 3'd1;
        to_start              = 1'b0;
        to_acquire            = 1'b0;
        to_resume             = 1'b0;
        to_retry              = 1'b0;
        take_requests         = 1'b0;

        if (!enable) begin
            state_next        = OFF;
            locked_next       = 1'b0;
            cal_fail_next     = 1'b0;
            searches_next     = '0;
            calibrate_next    = 1'b0;
            cal_settling_next = 1'b0;
        end else
            case (state)

                OFF: begin
                    ratio_run_next = ratio;
                    to_start       = 1'b1;
                end

                // bias and ring start with vctrl preset to vmid
                START: begin
                    ratio_run_next = ratio;
                    if (timer == START_CYCLES - 9'd1) begin
                        searches_next = searches + 2'd1;
                        if (manual_band) begin
                            state_next     = RESTART;
                            band_run_next  = band_manual;
                            calibrate_next = 1'b1;
                        end else begin
                            state_next      = SEARCH;
                            band_run_next   = BAND_START;
                            trial_next      = BAND_START;
                            step_next       = '0;
                            tick_next       = '0;
                            low_valid_next  = 1'b0;
                            high_valid_next = 1'b0;
                        end
                    end
                end

                // Three binary steps from band 4, then the nearer of the
                // bracket. The synchroniser delays the count by two periods,
                // so a window holds the fb edges from 6 to 38 periods after
                // its band change, and each step lasts 40 periods.
                SEARCH: begin
                    if (tick == SETTLE_CYCLES - 6'd1)
                        window_start_next = fb_count;

                    if (counted) begin
                        tick_next          = '0;
                        low_valid_next     = bracket_low_valid;
                        low_band_next      = bracket_low_band;
                        low_count_next     = bracket_low_count;
                        high_valid_next    = bracket_high_valid;
                        high_band_next     = bracket_high_band;
                        high_count_next    = bracket_high_count;

                        if (step < 2'd2) begin
                            trial_next = count_slow ? trial + (3'd2 >> step) : trial - (3'd2 >> step);
                            step_next  = step + 2'd1;
                        end else if (!bracket_low_valid && bracket_high_band != 3'd0) begin
                            // the band below the lowest fast one was never counted
                            trial_next = bracket_high_band - 3'd1;
                            step_next  = 2'd3;
                        end else begin
                            state_next      = RESTART;
                            ratio_band_next = ratio_run;
                            calibrate_next  = 1'b1;
                            if (bracket_low_valid && (!bracket_high_valid || lower_nearer)) begin
                                trial_next      = bracket_low_band;
                                band_count_next = bracket_low_count;
                            end else begin
                                trial_next      = bracket_high_band;
                                band_count_next = bracket_high_count;
                            end
                        end
                        band_run_next = trial_next;
                    end
                end

                // preset off and the dividers and detector held for one
                // period, or a standby request that waited for the search
                RESTART:
                    if (standby)
                        state_next = SB_PUMP;
                    else
                        to_acquire = 1'b1;

                // Two windows of exactly 32 within 2 us. The first window
                // opens three periods after entry, once the dividers have
                // restarted and their first fb edge has passed the
                // synchroniser, so that a loop already in lock counts 32.
                // The first lock after a search calibrates the restart
                // before it is flagged, and requests wait until the lock
                // that follows the calibration.
                ACQUIRE: begin
                    if (tick == 6'd63)
                        window_start_next = fb_count;
                    if (window_end) begin
                        tick_next         = '0;
                        window_start_next = fb_count;
                        if (count_now == TARGET)
                            good_windows_next = good_windows + 2'd1;
                        else
                            good_windows_next = '0;
                    end
                    if (window_end && count_now == TARGET && good_windows == LOCK_WINDOWS - 2'd1) begin
                        if (calibrate) begin
                            state_next         = CAL_PUMP;
                            cal_bit_next       = CAL_TESTS - 3'd1;
                            cal_code_next      = '0;
                            cal_all_early_next = 1'b1;
                            cal_all_late_next  = 1'b1;
                        end else begin
                            state_next        = LOCKED;
                            locked_next       = 1'b1;
                            held_next         = '0;
                            cal_settling_next = 1'b0;
                        end
                    end else if (timed_out)
                        to_retry = 1'b1;
                    else if (!calibrate && !cal_settling)
                        take_requests = 1'b1;
                end

                // Test restart for one code bit, as a standby and a wake.
                // The trial code is written on the edge after the one that
                // holds the dividers, once the IP's flop has taken div_rst.
                CAL_PUMP:
                    state_next = CAL_HOLD;

                CAL_HOLD:
                    state_next = CAL_STOP;

                CAL_STOP: begin
                    state_next = CAL_WAIT;
                    timer_next = '0;
                    code_next  = cal_trial;
                end

                CAL_WAIT:
                    if (timer == WAKE_CYCLES - 9'd1) begin
                        state_next      = CAL_RUN;
                        timer_next      = '0;
                        read_armed_next = 1'b1;
                        read_edge_next  = '0;
                    end

                // early clears the trial bit, then the loop settles
                CAL_RUN: begin
                    if (read_now) begin
                        if (!early_sync)
                            cal_code_next = cal_trial;
                        cal_all_early_next = cal_all_early && early_sync;
                        cal_all_late_next  = cal_all_late && !early_sync;
                    end
                    if (timer == CAL_SETTLE_CYCLES - 9'd1) begin
                        if (cal_bit != 3'd0) begin
                            state_next   = CAL_PUMP;
                            cal_bit_next = cal_bit - 3'd1;
                        end else begin
                            // The found code waits as the pending code for
                            // the next standby, since the loop is closed.
                            calibrate_next    = 1'b0;
                            cal_settling_next = 1'b1;
                            code_pending_next = cal_code;
                            at_limit_next     = cal_all_early || cal_all_late;
                            to_acquire        = 1'b1;
                        end
                    end
                end

                // a lock held for 2 us, or left on request, ends the run of
                // searches
                LOCKED: begin
                    if (window_end) begin
                        tick_next         = '0;
                        window_start_next = fb_count;
                    end
                    if (held_long)
                        searches_next = '0;

                    // The window closes half a period from the locked fb edges,
                    // so any count but 32 is a cycle slip. A lock lost within
                    // 2 us keeps the deadline of its acquisition, so that a
                    // loop slipping slowly at a railed vctrl searches again.
                    if (fb_stopped || (window_end && count_now != TARGET)) begin
                        loss_sticky_next = 1'b1;
                        to_acquire       = held_long;
                        to_resume        = !held_long;
                    end else begin
                        // a lock left on request was a lock
                        if (ratio != ratio_run || force_request || standby)
                            searches_next = '0;
                        take_requests = 1'b1;
                    end
                end

                // pump off, then hold, then ring and dividers stopped
                SB_PUMP:
                    state_next = SB_HOLD;

                SB_HOLD: begin
                    state_next            = STANDBY;
                    standby_prescale_next = '0;
                    standby_units_next    = '0;
                end

                // the pending code, once the IP holds the dividers
                STANDBY: begin
                    code_next             = code_pending;
                    standby_prescale_next = standby_prescale + 6'd1;
                    if (&standby_prescale && !(&standby_units))
                        standby_units_next = standby_units + 16'd1;
                    if (!standby) begin
                        ratio_run_next = ratio;
                        if (over_limit || !in_band) begin
                            searches_next = '0;
                            to_start      = 1'b1;
                        end else begin
                            state_next = WAKE;
                            timer_next = '0;
                        end
                    end
                end

                // Hold closes on the wake edge and the ring stays stopped for
                // six periods, while the follower's offset decays from C2
                // through R. The ring, the pump and the dividers then start
                // together on the rising edge after the last.
                WAKE:
                    if (timer == WAKE_CYCLES - 9'd1) begin
                        to_acquire      = 1'b1;
                        read_armed_next = 1'b1;
                        read_edge_next  = '0;
                    end

                FAIL: ;

                default:
                    state_next = OFF;
            endcase

        // The wake's reading steps the pending code by one toward it. A
        // test restart's reading was taken by its own state.
        if (read_now) begin
            read_armed_next    = 1'b0;
            reading_next       = early_sync;
            reading_valid_next = 1'b1;
            if (state != CAL_RUN) begin
                at_limit_next = early_sync ? code == 5'd0 : code == CODE_LAST;
                if (early_sync && code != 5'd0)
                    code_pending_next = code - 5'd1;
                else if (!early_sync && code != CODE_LAST)
                    code_pending_next = code + 5'd1;
            end
        end

        // ratio, forced search and standby, in that order
        if (take_requests) begin
            if (ratio != ratio_run) begin
                ratio_run_next = ratio;
                if (in_band)
                    to_acquire = 1'b1;
                else begin
                    searches_next = '0;
                    to_retry      = 1'b1;
                end
            end else if (force_request) begin
                searches_next = '0;
                locked_next   = 1'b0;
                to_start      = 1'b1;
            end else if (standby) begin
                state_next  = SB_PUMP;
                locked_next = 1'b0;
            end
        end

        // two searches in a row without lock end in failure
        if (to_retry) begin
            locked_next = 1'b0;
            if (searches_next == SEARCH_LIMIT) begin
                state_next    = FAIL;
                cal_fail_next = 1'b1;
            end else
                to_start = 1'b1;
        end

        if (to_start) begin
            state_next        = START;
            timer_next        = '0;
            cal_settling_next = 1'b0;
        end

        // dividers held again before the first comparison, nothing to read
        if (state_next == OFF || state_next == START || state_next == FAIL)
            read_armed_next = 1'b0;

        // new windows, with a new 2 us deadline unless resumed
        if (to_acquire || to_resume) begin
            state_next        = ACQUIRE;
            tick_next         = 6'd0 - ACQUIRE_DELAY;
            good_windows_next = '0;
            locked_next       = 1'b0;
            if (to_acquire)
                timer_next = '0;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer registers, falling edge
    // -------------------------------------------------------------------------

    always_ff @(negedge ref_clk or negedge resetn)
        if (!resetn) begin
            state            <= OFF;
            timer            <= '0;
            held             <= '0;
            tick             <= '0;
            window_start     <= '0;
            last_count       <= '0;
            silent           <= '0;
            good_windows     <= '0;
            step             <= '0;
            trial            <= BAND_START;
            band_run         <= BAND_START;
            low_valid        <= 1'b0;
            high_valid       <= 1'b0;
            low_band         <= '0;
            high_band        <= '0;
            low_count        <= '0;
            high_count       <= '0;
            band_count       <= '0;
            ratio_run        <= RATIO_RESET;
            ratio_band       <= RATIO_RESET;
            standby_prescale <= '0;
            standby_units    <= '0;
            searches         <= '0;
            locked           <= 1'b0;
            loss_sticky      <= 1'b0;
            cal_fail         <= 1'b0;
            calibrate        <= 1'b0;
            cal_settling     <= 1'b0;
            cal_bit          <= '0;
            cal_code         <= '0;
            cal_all_early    <= 1'b0;
            cal_all_late     <= 1'b0;
            code             <= CODE_RESET;
            code_pending     <= CODE_RESET;
            reading          <= 1'b0;
            reading_valid    <= 1'b0;
            at_limit         <= 1'b0;
            read_armed       <= 1'b0;
            read_edge        <= '0;
        end else begin
            state            <= state_next;
            timer            <= timer_next;
            held             <= held_next;
            tick             <= tick_next;
            window_start     <= window_start_next;
            last_count       <= fb_count;
            silent           <= fb_count != last_count ? 3'd0 : fb_stopped ? silent : silent + 3'd1;
            good_windows     <= good_windows_next;
            step             <= step_next;
            trial            <= trial_next;
            band_run         <= band_run_next;
            low_valid        <= low_valid_next;
            high_valid       <= high_valid_next;
            low_band         <= low_band_next;
            high_band        <= high_band_next;
            low_count        <= low_count_next;
            high_count       <= high_count_next;
            band_count       <= band_count_next;
            ratio_run        <= ratio_run_next;
            ratio_band       <= ratio_band_next;
            standby_prescale <= standby_prescale_next;
            standby_units    <= standby_units_next;
            searches         <= searches_next;
            locked           <= locked_next;
            loss_sticky      <= loss_sticky_next;
            cal_fail         <= cal_fail_next;
            calibrate        <= calibrate_next;
            cal_settling     <= cal_settling_next;
            cal_bit          <= cal_bit_next;
            cal_code         <= cal_code_next;
            cal_all_early    <= cal_all_early_next;
            cal_all_late     <= cal_all_late_next;
            code             <= code_next;
            code_pending     <= code_pending_next;
            reading          <= reading_next;
            reading_valid    <= reading_valid_next;
            at_limit         <= at_limit_next;
            read_armed       <= read_armed_next;
            read_edge        <= read_edge_next;
        end

    // -------------------------------------------------------------------------
    // Output bank, falling edge
    // -------------------------------------------------------------------------

    // Outputs are decoded from the next state, so that each leaves a flop on
    // the same falling edge as the state that asks for it. osc_en and div_rst
    // are retimed at the IP by flops on the next rising edge. div_rst keeps
    // its level on the way into standby, so that a standby taken straight
    // after a search never releases the dividers.
    logic [4:0] controls_next;
    logic       cp_en_request;

    always_comb
        case (state_next)
            //                          cp_en hold  preset osc_en div_rst
            START:     controls_next = {1'b0, 1'b0, 1'b1, 1'b1, 1'b1};
            SEARCH:    controls_next = {1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
            RESTART:   controls_next = {1'b0, 1'b0, 1'b0, 1'b1, 1'b1};
            ACQUIRE:   controls_next = {1'b1, 1'b0, 1'b0, 1'b1, 1'b0};
            LOCKED:    controls_next = {1'b1, 1'b0, 1'b0, 1'b1, 1'b0};
            SB_PUMP:   controls_next = {1'b0, 1'b0, 1'b0, 1'b1, div_rst};
            SB_HOLD:   controls_next = {1'b0, 1'b1, 1'b0, 1'b1, div_rst};
            STANDBY:   controls_next = {1'b0, 1'b1, 1'b0, 1'b0, 1'b1};
            WAKE:      controls_next = {1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
            CAL_PUMP:  controls_next = {1'b0, 1'b0, 1'b0, 1'b1, 1'b0};
            CAL_HOLD:  controls_next = {1'b0, 1'b1, 1'b0, 1'b1, 1'b0};
            CAL_STOP:  controls_next = {1'b0, 1'b1, 1'b0, 1'b0, 1'b1};
            CAL_WAIT:  controls_next = {1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
            CAL_RUN:   controls_next = {1'b1, 1'b0, 1'b0, 1'b1, 1'b0};
            default:   controls_next = {1'b0, 1'b0, 1'b1, 1'b0, 1'b1};
        endcase

    always_ff @(negedge ref_clk or negedge resetn)
        if (!resetn) begin
            band          <= BAND_START;
            m             <= RATIO_RESET;
            icp           <= PUMP_CODE;
            cp_en_request <= 1'b0;
            hold          <= 1'b0;
            preset        <= 1'b1;
            osc_en        <= 1'b0;
            div_rst       <= 1'b1;
            delay_code    <= CODE_RESET;
        end else begin
            band          <= band_run_next;
            m             <= ratio_run_next;
            icp           <= manual_pump ? pump_manual : pump_table[3 * band_run_next +: 3];
            {cp_en_request, hold, preset, osc_en, div_rst} <= controls_next;
            delay_code    <= code_next;
        end

    // -------------------------------------------------------------------------
    // Pump start, rising edge
    // -------------------------------------------------------------------------

    // The pump starts on the rising edge that releases the ring and the
    // dividers at the IP, and stops on the falling edge. cp_en is the AND of
    // its falling-edge request and a rising-edge copy, two flops that never
    // change on the same edge, so the gate cannot glitch.
    logic cp_en_started;

    always_ff @(posedge ref_clk or negedge resetn)
        if (!resetn) cp_en_started <= 1'b0;
        else         cp_en_started <= cp_en_request;

    assign cp_en = cp_en_request && cp_en_started;

endmodule
