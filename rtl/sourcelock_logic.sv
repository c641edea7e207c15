// The sourcelock logic: start-up sequencer, sampler calibration, band search, lock detection and registers.
//
// After reset we count the bias settling, turn the ring on and search band, DAC gain and code by counting ring
// cycles against the reference, with the forwarded clocks parked. At the code found the injection then locks the
// ring, and the sampler's offset is calibrated by a SAR over otrim with its inputs tied (retried a few times when
// the offset lies beyond the trim). loop_control then finds the polarity, injects and tracks, and lock rises
// after a window of reference cycles that each hold exactly one divider cycle.
module sourcelock_logic #(
    parameter int BIAS_CYCLES = 128,
    parameter int RETRY_CYCLES = 1024,
    parameter int LOCK_CYCLES = 16
) (
    input  logic       ck_ref,
    input  logic       rst_n,

    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic       dec,
    input  logic       pol,
    input  logic       div_i,
    input  logic       div_q,
    input  logic [7:0] st,

    output logic [4:0] band,
    output logic [8:0] code,
    output logic       dither,
    output logic [1:0] gain,
    output logic [6:0] trim,
    output logic       inj_en,
    output logic       ring_en,
    output logic       bias_en,
    output logic       div_rst_n,
    output logic       park,
    output logic       cal,
    output logic [5:0] otrim,
    output logic       lock
);

    typedef enum logic [4:0] {
        BIAS, CALIBRATE, RING, BAND_SEARCH, PAIR_LOW, PAIR_HIGH, GAIN_LOW, GAIN_HIGH, OTHER_LOW, OTHER_HIGH,
        CODE_SEARCH, CHECK, LOOP, FAIL, CAL_CHECK, CAL_WAIT, CAL_LOCK
    } state_t;

    typedef enum logic [2:0] {SHIFT_IDLE, SHIFT_SCALE, SHIFT_STEP, SHIFT_SLIP, SHIFT_DOWN, SHIFT_UP} shift_t;

    localparam int FRAC = 10;
    localparam logic [3:0] MEASURE_SETTLE = 4'd5;
    localparam logic [6:0] SHORT_WINDOW = 7'd16;
    localparam logic [6:0] LONG_WINDOW = 7'd64;
    localparam logic [8:0] RAIL_MARGIN = 9'd8;
    localparam logic [8:0] GAIN_LOW_CODE = 9'd32;
    localparam logic [8:0] GAIN_HIGH_CODE = 9'd480;
    localparam logic [8:0] MID_CODE = 9'd256;
    // A hand-over shift as long as the distance between the hand-over codes (32 and 479) would land the code on
    // the other rail, so such a hand-over is held.
    localparam logic [9:0] HAND_SPAN = 10'd447;
    localparam logic [1:0] CAL_RETRIES = 2'd3;

    // Frequency error that restarts the search, in ring cycles of 64 reference cycles (0.5 %), and the error
    // after the search beyond which no band is taken to reach 16 f_ref (2 %).
    localparam logic [12:0] RESTART_ERROR = 13'd5;
    localparam logic [12:0] REACH_ERROR = 13'd20;

    // register addresses
    localparam logic [3:0] ADDR_CONTROL = 4'd0;
    localparam logic [3:0] ADDR_OVERRIDE = 4'd1;
    localparam logic [3:0] ADDR_BAND = 4'd2;
    localparam logic [3:0] ADDR_CODE_LOW = 4'd3;
    localparam logic [3:0] ADDR_CODE_HIGH = 4'd4;
    localparam logic [3:0] ADDR_TRIM = 4'd5;
    localparam logic [3:0] ADDR_OTRIM = 4'd6;
    localparam logic [3:0] ADDR_STATUS = 4'd7;
    localparam logic [3:0] ADDR_STATE = 4'd8;
    localparam logic [3:0] ADDR_BAND_STEP = 4'd9;
    localparam logic [3:0] ADDR_SLIP = 4'd10;
    localparam logic [3:0] ADDR_RETRIES = 4'd11;
    localparam logic [3:0] ADDR_LOSSES = 4'd12;
    localparam logic [3:0] ADDR_DAC = 4'd13;
    localparam logic [3:0] ADDR_REACH = 4'd14;
    localparam logic [3:0] ADDR_TRACK_STEP = 4'd15;

    state_t      state;
    logic [1:0]  reset_sync;
    logic        reset_n;

    // reset synchroniser, asserted at once and released on ck_ref
    always_ff @(posedge ck_ref or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // divider domain
    logic       ref_toggle;
    logic [3:0] at_q_rise, at_i_fall, at_q_fall;
    logic       ref_lost;

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) ref_toggle <= 1'b0;
        else ref_toggle <= !ref_toggle;
    end

    divider_count counter (
        .div_i(div_i),
        .div_q(div_q),
        .rst_n(reset_n),
        .ref_toggle(ref_toggle),
        .at_q_rise(at_q_rise),
        .at_i_fall(at_i_fall),
        .at_q_fall(at_q_fall),
        .ref_lost(ref_lost)
    );

    // Everything read from the divider goes through the same two flops, so the Johnson state, the copies of
    // the count and the watchdog of one sample belong together.
    logic [7:0]  st_meta, st_sync;
    logic [11:0] copies_meta, copies_sync;
    logic        lost_meta, lost_sync;

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            st_meta     <= '0;
            st_sync     <= '0;
            copies_meta <= '0;
            copies_sync <= '0;
            lost_meta   <= 1'b0;
            lost_sync   <= 1'b0;
        end else begin
            st_meta     <= st;
            st_sync     <= st_meta;
            copies_meta <= {at_q_fall, at_i_fall, at_q_rise};
            copies_sync <= copies_meta;
            lost_meta   <= ref_lost;
            lost_sync   <= lost_meta;
        end
    end

    // ring cycles since I rose, from the Johnson state (s0 rises first after reset)
    function automatic logic [3:0] position(input logic [7:0] state_bits);
        logic [3:0] ones;
        ones = '0;
        for (int index = 0; index < 8; index++) ones = ones + 4'(state_bits[index]);
        return state_bits[0] ? ones - 4'd1 : 4'd15 - ones;
    endfunction

    function automatic logic [3:0] from_gray(input logic [3:0] value);
        return {value[3], ^value[3:2], ^value[3:1], ^value[3:0]};
    endfunction

    // The copy taken farthest from a ring position: 1 is Q rising (position 4), 2 I falling (8), 3 Q
    // falling (12).
    function automatic logic [1:0] farthest(input logic [3:0] at);
        if (at <= 4'd2 || at >= 4'd14) return 2'd2;
        else if (at <= 4'd7) return 2'd3;
        return 2'd1;
    endfunction

    function automatic logic [3:0] copy(input logic [11:0] copies, input logic [1:0] which);
        case (which)
            2'd1: return copies[3:0];
            2'd2: return copies[7:4];
            default: return copies[11:8];
        endcase
    endfunction

    // fine count: divider cycles from the copy farthest from now, ring cycles from st
    logic [3:0] now_position;
    logic [1:0] fine_select;
    logic [3:0] fine_whole;
    logic [7:0] fine_total, fine_last, fine_delta;

    always_comb begin
        now_position = position(st_sync);
        fine_select = farthest(now_position);
        fine_whole = from_gray(copy(copies_sync, fine_select));
        if (now_position < {fine_select, 2'b00}) fine_whole = fine_whole + 4'd1;
        fine_total = {fine_whole, now_position};
    end

    assign fine_delta = fine_total - fine_last;

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) fine_last <= '0;
        else fine_last <= fine_total;
    end

    // registers
    logic [7:0] control;
    logic [2:0] override;
    logic [4:0] band_register;
    logic [8:0] code_register;
    logic [1:0] gain_register;
    logic [6:0] trim_register;
    logic       restart;
    logic       apply;
    logic       apply_pending;
    logic       servo_enable, hand_enable, freeze, step_select, manual;
    logic [1:0] window_select;

    assign servo_enable = control[0];
    assign hand_enable = control[2];
    assign freeze = control[3];
    assign window_select = control[5:4];
    assign step_select = control[6];
    assign manual = control[7];
    assign restart = reg_we && reg_addr == ADDR_CONTROL && reg_wdata[1];

    // A write of the code's high byte (band, code and gain together) or of the trim, with its override set,
    // is applied through the loop's reload, which moves the codes together on one ck_ref edge.
    assign apply = reg_we && ((override[0] && reg_addr == ADDR_CODE_HIGH) || (override[1] && reg_addr == ADDR_TRIM));

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            control       <= 8'b0000_0101;
            override      <= '0;
            band_register <= '0;
            code_register <= MID_CODE;
            gain_register <= 2'd1;
            trim_register <= 7'd64;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CONTROL: control <= {reg_wdata[7:2], 1'b0, reg_wdata[0]};
                ADDR_OVERRIDE: override <= reg_wdata[2:0];
                ADDR_BAND: band_register <= reg_wdata[4:0];
                ADDR_CODE_LOW: code_register[7:0] <= reg_wdata;
                ADDR_CODE_HIGH: {gain_register, code_register[8]} <= reg_wdata[2:0];
                ADDR_TRIM: trim_register <= reg_wdata[6:0];
                default: ;
            endcase
        end
    end

    // measurement: settle, then sum the fine count over a window
    logic        measure_start;
    logic [6:0]  measure_window;
    logic        measuring;
    logic [3:0]  measure_wait;
    logic [6:0]  measure_left;
    logic [12:0] measure_sum;
    logic        measured;
    logic [12:0] target;
    logic        above;

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            measuring    <= 1'b0;
            measure_wait <= '0;
            measure_left <= '0;
            measure_sum  <= '0;
            target       <= '0;
        end else if (measure_start) begin
            measuring    <= 1'b1;
            measure_wait <= MEASURE_SETTLE;
            measure_left <= measure_window;
            measure_sum  <= '0;
            target       <= {2'b00, measure_window, 4'b0000};
        end else if (measuring) begin
            if (measure_wait != 0) begin
                measure_wait <= measure_wait - 1'b1;
            end else if (measure_left != 0) begin
                measure_left <= measure_left - 1'b1;
                measure_sum  <= measure_sum + 13'(fine_delta);
            end else begin
                measuring <= 1'b0;
            end
        end
    end

    assign measured = measuring && measure_wait == 0 && measure_left == 0;
    assign above = measure_sum > target;

    // serial division for the band step and the slip step in LSB
    logic        divide_start;
    logic [19:0] divide_numerator;
    logic [11:0] divide_denominator;
    logic [4:0]  divide_bit;
    logic [11:0] divide_remainder;
    logic [19:0] divide_quotient;
    logic        dividing;
    logic [12:0] divide_trial;

    assign divide_trial = {divide_remainder, divide_numerator[divide_bit]};

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            dividing         <= 1'b0;
            divide_bit       <= '0;
            divide_remainder <= '0;
            divide_quotient  <= '0;
        end else if (divide_start) begin
            dividing         <= 1'b1;
            divide_bit       <= 5'd19;
            divide_remainder <= '0;
            divide_quotient  <= '0;
        end else if (dividing) begin
            if (divide_trial >= {1'b0, divide_denominator}) begin
                divide_remainder <= 12'(divide_trial - {1'b0, divide_denominator});
                divide_quotient[divide_bit] <= 1'b1;
            end else begin
                divide_remainder <= divide_trial[11:0];
            end
            if (divide_bit == 0) dividing <= 1'b0;
            else divide_bit <= divide_bit - 1'b1;
        end
    end

    // sequencer, calibration and search
    logic [15:0] count;
    logic [2:0]  bit_index;
    logic [4:0]  search_band;
    logic [8:0]  search_code;
    logic [1:0]  search_gain;
    logic [4:0]  pair_base;
    logic [4:0]  chosen_band;
    logic [12:0] count_low;
    logic [4:0]  pick;
    logic        nearer_high;
    logic [5:0]  other;
    logic        other_valid;
    logic [4:0]  other_base;
    logic [12:0] other_low;
    logic [12:0] other_high;
    logic [8:0]  other_scaled;
    logic        straddle;
    logic        pair_usable;
    logic [12:0] gain_low;
    logic [12:0] gain_count;
    logic [12:0] larger_step;
    logic [12:0] band_count_step;
    logic [12:0] dac_count;
    logic        scale_start;
    logic        shifts_start;
    logic [8:0]  capacitor_count;
    logic [8:0]  coarse_count;
    logic [4:0]  coarse_band;
    logic [8:0]  band_step;
    logic [8:0]  coarse_step;
    logic [8:0]  capacitor_up;
    logic [8:0]  capacitor_down;
    logic [8:0]  coarse_up;
    logic [8:0]  coarse_down;
    logic [8:0]  step_up;
    logic [8:0]  step_down;
    logic        held_up;
    logic        held_down;
    logic [7:0]  slip_step;
    logic [5:0]  calibration_code;
    logic [3:0]  ones;
    logic [3:0]  ones_total;
    logic        positive;
    logic [5:0]  calibration_kept;
    logic        rise_dec;
    logic        cal_done;
    logic        search_failed;
    logic [1:0]  signs;
    logic [1:0]  signs_seen;
    logic        check_upper;
    logic        cal_fault;
    logic [1:0]  cal_retries;
    logic        loop_run;
    logic [5:0]  retries;
    logic        restart_search;
    logic [12:0] check_error;

    // The injection on I rising is read at the falling edge, as in loop_control.
    always_ff @(negedge ck_ref or negedge reset_n) begin
        if (!reset_n) rise_dec <= 1'b0;
        else rise_dec <= dec;
    end

    // divider results, saturated
    function automatic logic [8:0] saturate9(input logic [19:0] value);
        return |value[19:9] ? 9'd511 : value[8:0];
    endfunction

    function automatic logic [11:0] saturate12(input logic [12:0] value);
        return value[12] ? 12'hfff : value[11:0];
    endfunction

    // The second pair of bands that the search measures, {needed, lower band}. Where the pair found straddles a
    // step of the coarse current (band bits 3 and 4), it is the capacitors' step beside the chosen band. Otherwise
    // it is the coarse step nearer the chosen band, none beyond the ends of the bands.
    function automatic logic [5:0] other_pair(input logic [4:0] base, input logic [4:0] chosen);
        if (base[2:0] == 3'd7) return {1'b1, chosen == base ? base - 5'd1 : base + 5'd1};
        else if (chosen[2]) return chosen[4:3] == 2'd3 ? 6'd0 : {1'b1, chosen[4:3], 3'b111};
        return chosen[4:3] == 2'd0 ? 6'd0 : {1'b1, 5'({chosen[4:3], 3'b000} - 5'd1)};
    endfunction

    function automatic logic [8:0] landing(input logic [9:0] shift);
        return shift >= HAND_SPAN ? 9'd0 : shift[8:0];
    endfunction

    // The shifts of a hand-over at the low rail and at the high rail, from the band step at mid-code and a
    // correction, which is the step's share of the band times the rail's distance from mid-code (down) or the
    // step's distance from the rail (up).
    function automatic logic [8:0] down_shift(input logic [8:0] step, input logic [8:0] correction);
        return step > correction ? landing(10'(step - correction)) : 9'd0;
    endfunction

    function automatic logic [8:0] up_shift(input logic [8:0] step, input logic [8:0] correction);
        if (step == 0) return 9'd0;
        else if (step > 9'd223) return step > correction ? landing(10'(step - correction)) : 9'd0;
        return landing(10'(step) + 10'(correction));
    endfunction

    // calibration bit
    assign ones_total = ones + 4'(dec) + 4'(rise_dec);
    assign positive = ones_total > 4'd4;
    assign calibration_kept = positive ? calibration_code : calibration_code & ~(6'd1 << bit_index);

    // decision signs seen at the code found and its neighbour, {positive, negative}
    assign signs_seen = signs | {dec || rise_dec, !dec || !rise_dec};

    assign gain_count = measure_sum > gain_low ? measure_sum - gain_low : 13'd0;
    assign check_error = measure_sum > 13'd1024 ? measure_sum - 13'd1024 : 13'd1024 - measure_sum;

    // the band of the pair nearer 16 f_ref at mid-code, while the upper one is measured
    assign nearer_high = (measure_sum > target ? measure_sum - target : target - measure_sum)
                         < (count_low > target ? count_low - target : target - count_low);
    assign pick = nearer_high ? pair_base + 1'b1 : pair_base;
    assign other = other_pair(pair_base, pick);

    // A step of 256 counts or more (25 %) is beyond the DAC's span at every gain, so hand-overs across it are held
    // like those into a band out of order.
    assign pair_usable = band_count_step != 0 && band_count_step < 13'd256;
    assign larger_step = other_valid && 13'(other_scaled) > band_count_step ? 13'(other_scaled) : band_count_step;

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            state            <= BIAS;
            count            <= '0;
            bit_index        <= '0;
            search_band      <= '0;
            search_code      <= MID_CODE;
            search_gain      <= 2'd0;
            pair_base        <= '0;
            chosen_band      <= '0;
            count_low        <= '0;
            other_valid      <= 1'b0;
            other_base       <= '0;
            other_low        <= '0;
            other_high       <= '0;
            straddle         <= 1'b0;
            gain_low         <= '0;
            band_count_step  <= '0;
            dac_count        <= '0;
            capacitor_count  <= '0;
            coarse_count     <= '0;
            coarse_band      <= '0;
            calibration_code <= '0;
            ones             <= '0;
            cal_done         <= 1'b0;
            search_failed    <= 1'b0;
            signs            <= '0;
            check_upper      <= 1'b0;
            cal_fault        <= 1'b0;
            cal_retries      <= '0;
            loop_run         <= 1'b0;
            retries          <= '0;
            bias_en          <= 1'b0;
            ring_en          <= 1'b0;
            div_rst_n        <= 1'b0;
            cal              <= 1'b0;
            otrim            <= '0;
            park             <= 1'b1;
            measure_start    <= 1'b0;
            measure_window   <= SHORT_WINDOW;
            scale_start      <= 1'b0;
            shifts_start     <= 1'b0;
        end else begin
            measure_start <= 1'b0;
            scale_start   <= 1'b0;
            shifts_start  <= 1'b0;

            if (reg_we && reg_addr == ADDR_OTRIM && override[2]) otrim <= reg_wdata[5:0];

            if (restart && state != BIAS && state != CAL_LOCK && state != CALIBRATE && state != CAL_CHECK
                && state != CAL_WAIT) begin
                loop_run       <= 1'b0;
                park           <= 1'b1;
                ring_en        <= 1'b1;
                div_rst_n      <= 1'b1;
                count          <= 16'd16;
                state          <= RING;
            end else begin
                case (state)
                    BIAS: begin
                        bias_en <= 1'b1;
                        if (count == 16'(BIAS_CYCLES)) begin
                            ring_en   <= 1'b1;
                            div_rst_n <= 1'b1;
                            count     <= 16'd16;
                            state     <= RING;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end

                    // Each bit waits one cycle for the new otrim and then counts the decisions of four cycles,
                    // both injections of each, and keeps the bit while most read a positive offset.
                    CALIBRATE: begin
                        count <= count + 1'b1;
                        if (count[2:0] != 0) ones <= ones_total;
                        if (count[2:0] == 3'd4) begin
                            count <= '0;
                            ones  <= '0;
                            if (bit_index == 0) begin
                                calibration_code <= calibration_kept;
                                otrim            <= calibration_kept == 6'd63 ? 6'd62 : calibration_kept;
                                signs            <= '0;
                                check_upper      <= 1'b0;
                                state            <= CAL_CHECK;
                            end else begin
                                otrim            <= calibration_kept | (6'd1 << (bit_index - 1'b1));
                                calibration_code <= calibration_kept | (6'd1 << (bit_index - 1'b1));
                                bit_index        <= bit_index - 1'b1;
                            end
                        end
                    end

                    // The code found and the one above it (below at 63) get four cycles each. A residual that
                    // keeps its sign over both is one the trim can't take through zero. We test this rather than
                    // a code at a rail, because code 0 is the right code for offsets within a step of the
                    // trim's end, and the test also fails a sampler whose decision is stuck.
                    CAL_CHECK: begin
                        count <= count + 1'b1;
                        if (count[2:0] != 0) signs <= signs_seen;
                        if (count[2:0] == 3'd4) begin
                            count <= '0;
                            if (!check_upper) begin
                                check_upper <= 1'b1;
                                otrim       <= otrim + 1'b1;
                            end else if (signs_seen == 2'b11 || cal_retries == CAL_RETRIES) begin
                                otrim     <= override[2] ? otrim : calibration_code;
                                cal       <= 1'b0;
                                cal_done  <= 1'b1;
                                cal_fault <= signs_seen != 2'b11;
                                loop_run  <= 1'b1;
                                park      <= 1'b0;
                                state     <= LOOP;
                            end else begin
                                cal         <= 1'b0;
                                cal_fault   <= 1'b1;
                                cal_retries <= cal_retries + 1'b1;
                                state       <= CAL_WAIT;
                            end
                        end
                    end

                    // out of reach: injection off for a while, then the whole SAR again
                    CAL_WAIT: begin
                        if (count == 16'(RETRY_CYCLES)) begin
                            count <= '0;
                            cal   <= 1'b1;
                            state <= CAL_LOCK;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end

                    // The offset is calibrated with the ring running at the code found and locked by the
                    // injection, which cal turns on, so the gm pair sees the ring's own level at the pulse as
                    // in the loop. A ring held by ring_en would leave the pair's gates near 0.1 V, below
                    // threshold, and the SAR would null the comparator alone.
                    CAL_LOCK: begin
                        if (count == 16'(LOCK_CYCLES)) begin
                            count            <= '0;
                            bit_index        <= 3'd5;
                            calibration_code <= 6'b100000;
                            otrim            <= 6'b100000;
                            ones             <= '0;
                            state            <= CALIBRATE;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end

                    // ring and divider start, Johnson counter self-corrects
                    RING: begin
                        if (count != 0) begin
                            count <= count - 1'b1;
                        end else if (manual) begin
                            search_band    <= band_register;
                            search_code    <= code_register;
                            search_gain    <= gain_register;
                            if (cal_done) begin
                                loop_run <= 1'b1;
                                park     <= 1'b0;
                                state    <= LOOP;
                            end else begin
                                count <= '0;
                                cal   <= 1'b1;
                                state <= CAL_LOCK;
                            end
                        end else begin
                            search_band    <= 5'b10000;
                            search_code    <= MID_CODE;
                            search_gain    <= 2'd0;
                            bit_index      <= 3'd4;
                            measure_window <= SHORT_WINDOW;
                            measure_start  <= 1'b1;
                            state          <= BAND_SEARCH;
                        end
                    end

                    // binary search of the band at mid-code
                    BAND_SEARCH: if (measured) begin
                        if (above) search_band[bit_index] <= 1'b0;
                        if (bit_index == 0) begin
                            pair_base      <= (search_band & ~(5'(above))) == 5'd31 ? 5'd30
                                              : search_band & ~(5'(above));
                            search_band    <= (search_band & ~(5'(above))) == 5'd31 ? 5'd30
                                              : search_band & ~(5'(above));
                            measure_window <= LONG_WINDOW;
                            state          <= PAIR_LOW;
                        end else begin
                            search_band[bit_index - 1'b1] <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                        end
                        measure_start <= 1'b1;
                    end

                    // the band and the one above, for the band step and the one nearer mid-code
                    PAIR_LOW: if (measured) begin
                        count_low     <= measure_sum;
                        search_band   <= pair_base + 1'b1;
                        measure_start <= 1'b1;
                        state         <= PAIR_HIGH;
                    end

                    // The pair's own step serves the hand-overs between bands of its kind, within a coarse step
                    // or across one. The search then measures the other kind's step near the chosen band (the
                    // counts of the pair's bands are kept where the second pair shares one), because a step of
                    // the coarse current moves the ring about twice as far as one of the capacitors and can even
                    // put a band below the one under it.
                    PAIR_HIGH: if (measured) begin
                        band_count_step <= measure_sum > count_low ? measure_sum - count_low : '0;
                        chosen_band     <= pick;
                        straddle        <= pair_base[2:0] == 3'd7;
                        other_valid     <= other[5];
                        other_base      <= other[4:0];
                        other_low       <= measure_sum;
                        other_high      <= count_low;
                        measure_start   <= 1'b1;
                        if (!other[5]) begin
                            search_band <= pair_base;
                            search_code <= GAIN_LOW_CODE;
                            state       <= GAIN_LOW;
                        end else if (other[4:0] == pair_base + 1'b1) begin
                            search_band <= other[4:0] + 1'b1;
                            state       <= OTHER_HIGH;
                        end else begin
                            search_band <= other[4:0];
                            state       <= OTHER_LOW;
                        end
                    end

                    OTHER_LOW: if (measured) begin
                        other_low     <= measure_sum;
                        measure_start <= 1'b1;
                        if (other_base + 1'b1 == pair_base) begin
                            scale_start <= 1'b1;
                            search_band <= pair_base;
                            search_code <= GAIN_LOW_CODE;
                            state       <= GAIN_LOW;
                        end else begin
                            search_band <= other_base + 1'b1;
                            state       <= OTHER_HIGH;
                        end
                    end

                    OTHER_HIGH: if (measured) begin
                        other_high    <= measure_sum;
                        scale_start   <= 1'b1;
                        search_band   <= pair_base;
                        search_code   <= GAIN_LOW_CODE;
                        measure_start <= 1'b1;
                        state         <= GAIN_LOW;
                    end

                    // DAC gain between the hand-over codes, 448 LSB apart, in the lower band of the pair. The LSB
                    // is a fixed share of its band's frequency, so this band's counts give the step in LSB of any
                    // band. A span of 512 LSB under 1.1 times the larger of the two band steps and 4 % takes the
                    // next gain (80 counts of 448 LSB against 77 band steps and 70 times 4 %), so the code after a
                    // hand-over lands inside the rails whichever step it crosses.
                    GAIN_LOW: if (measured) begin
                        gain_low      <= measure_sum;
                        search_code   <= GAIN_HIGH_CODE;
                        measure_start <= 1'b1;
                        state         <= GAIN_HIGH;
                    end

                    // The shifts are worked out while the code is searched.
                    GAIN_HIGH: if (measured) begin
                        dac_count     <= gain_count == 0 ? 13'd1 : gain_count;
                        measure_start <= 1'b1;
                        if (search_gain != 2'd3 && 20'(gain_count) * 20'd80
                            < 20'(larger_step) * 20'd77 + 20'd2870) begin
                            search_gain <= search_gain + 1'b1;
                            search_code <= GAIN_LOW_CODE;
                            state       <= GAIN_LOW;
                        end else begin
                            shifts_start    <= 1'b1;
                            capacitor_count <= straddle ? (other_valid ? other_scaled : 9'd0)
                                               : pair_usable ? band_count_step[8:0] : 9'd0;
                            coarse_count    <= !straddle ? (other_valid ? other_scaled : 9'd0)
                                               : pair_usable ? band_count_step[8:0] : 9'd0;
                            coarse_band     <= straddle ? pair_base + 1'b1 : other_valid ? other_base + 1'b1 : 5'd0;
                            search_band     <= chosen_band;
                            search_code     <= MID_CODE;
                            bit_index       <= 3'd0;
                            count           <= 16'd8;
                            measure_window  <= SHORT_WINDOW;
                            state           <= CODE_SEARCH;
                        end
                    end

                    // binary search of the code, longer windows on the last five bits
                    CODE_SEARCH: if (measured) begin
                        if (above) search_code[count[3:0]] <= 1'b0;
                        if (count == 0) begin
                            measure_window <= LONG_WINDOW;
                            state          <= CHECK;
                        end else begin
                            search_code[count[3:0] - 1'b1] <= 1'b1;
                            count <= count - 1'b1;
                            measure_window <= count <= 16'd5 ? LONG_WINDOW : SHORT_WINDOW;
                        end
                        measure_start <= 1'b1;
                    end

                    CHECK: if (measured) begin
                        if (check_error > REACH_ERROR
                            || (search_code == 9'd511 && measure_sum + RESTART_ERROR < 13'd1024)
                            || (search_code == 9'd0 && measure_sum > 13'd1024 + RESTART_ERROR)) begin
                            search_failed <= 1'b1;
                            count         <= '0;
                            state         <= FAIL;
                        end else if (cal_done) begin
                            search_failed <= 1'b0;
                            loop_run      <= 1'b1;
                            park          <= 1'b0;
                            state         <= LOOP;
                        end else begin
                            search_failed <= 1'b0;
                            count         <= '0;
                            cal           <= 1'b1;
                            state         <= CAL_LOCK;
                        end
                    end

                    LOOP: if (restart_search) begin
                        loop_run       <= 1'b0;
                        park           <= 1'b1;
                        count          <= 16'd4;
                        state          <= RING;
                    end

                    // no band reaches 16 f_ref: parked, retried after a while
                    FAIL: begin
                        if (count == 16'(RETRY_CYCLES)) begin
                            if (retries != 6'h3f) retries <= retries + 1'b1;
                            count <= 16'd4;
                            state <= RING;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end

                    default: state <= BIAS;
                endcase
            end
        end
    end

    // Band steps in LSB, the slip and the hand-over shifts, on the serial divider. The second pair's step is first
    // scaled to counts of the first pair's lower band, where the DAC's gain is measured, while the gain is being
    // measured. The rest run while the code is searched, which takes longer than their seven divisions, so they
    // are ready before the loop starts. A new search drops what is left.
    shift_t     shift_state;
    logic       shift_coarse;
    logic       divide_wait;
    logic       divided;
    logic [8:0] quotient;
    logic [8:0] other_step;
    logic [8:0] shift_count;
    logic [8:0] shift_step;
    logic [8:0] shift_span;

    assign divided = !divide_start && !divide_wait && !dividing;
    assign quotient = saturate9(divide_quotient);
    assign other_step = other_high > other_low && other_high - other_low < 13'd256 ? 9'(other_high - other_low) : 9'd0;
    assign shift_count = shift_coarse ? coarse_count : capacitor_count;
    assign shift_step = shift_coarse ? coarse_step : band_step;
    assign shift_span = shift_step > 9'd223 ? shift_step - 9'd223 : 9'd223 - shift_step;

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            shift_state        <= SHIFT_IDLE;
            shift_coarse       <= 1'b0;
            divide_start       <= 1'b0;
            divide_wait        <= 1'b0;
            divide_numerator   <= '0;
            divide_denominator <= '0;
            other_scaled       <= '0;
            band_step          <= '0;
            coarse_step        <= '0;
            capacitor_up       <= '0;
            capacitor_down     <= '0;
            coarse_up          <= '0;
            coarse_down        <= '0;
            slip_step          <= 8'd28;
        end else begin
            divide_start <= 1'b0;
            divide_wait  <= divide_start;
            if (state == RING) begin
                shift_state  <= SHIFT_IDLE;
                other_scaled <= '0;
            end else if (scale_start) begin
                divide_numerator   <= 20'(other_step) * 20'(saturate12(count_low));
                divide_denominator <= other_low == 0 ? 12'd1 : saturate12(other_low);
                divide_start       <= 1'b1;
                shift_state        <= SHIFT_SCALE;
            end else if (shifts_start) begin
                divide_numerator   <= 20'(capacitor_count) * 20'd448;
                divide_denominator <= saturate12(dac_count);
                divide_start       <= 1'b1;
                shift_coarse       <= 1'b0;
                shift_state        <= SHIFT_STEP;
            end else if (divided) begin
                case (shift_state)
                    SHIFT_SCALE: begin
                        other_scaled <= quotient;
                        shift_state  <= SHIFT_IDLE;
                    end

                    // the band step in LSB at mid-code
                    SHIFT_STEP: begin
                        if (shift_coarse) coarse_step <= hand_enable ? quotient : 9'd0;
                        else band_step <= hand_enable ? quotient : 9'd0;
                        if (shift_coarse) begin
                            divide_numerator   <= 20'(coarse_count) * 20'd224;
                            divide_denominator <= saturate12(count_low);
                            shift_state        <= SHIFT_DOWN;
                        end else begin
                            divide_numerator <= 20'd4588;
                            shift_state      <= SHIFT_SLIP;
                        end
                        divide_start <= 1'b1;
                    end

                    // 1 % of f_out in LSB for the polarity slip, which is 10.24 ring cycles of a 64-cycle count
                    // times 448 LSB over the DAC's count
                    SHIFT_SLIP: begin
                        slip_step          <= divide_quotient == 0 ? 8'd1 : |divide_quotient[19:8] ? 8'd255
                                              : divide_quotient[7:0];
                        divide_numerator   <= 20'(capacitor_count) * 20'd224;
                        divide_denominator <= saturate12(count_low);
                        divide_start       <= 1'b1;
                        shift_state        <= SHIFT_DOWN;
                    end

                    // The LSB scales with the band's frequency, so the shift at a rail differs from the step at
                    // mid-code by the band ratio times the rail's distance: about 11 LSB at 5 % a band.
                    SHIFT_DOWN: begin
                        if (shift_coarse) coarse_down <= down_shift(shift_step, quotient);
                        else capacitor_down <= down_shift(shift_step, quotient);
                        divide_numerator <= 20'(shift_count) * 20'(shift_span);
                        divide_start     <= 1'b1;
                        shift_state      <= SHIFT_UP;
                    end

                    SHIFT_UP: begin
                        if (shift_coarse) coarse_up <= up_shift(shift_step, quotient);
                        else capacitor_up <= up_shift(shift_step, quotient);
                        if (shift_coarse) begin
                            shift_state <= SHIFT_IDLE;
                        end else begin
                            divide_numerator   <= 20'(coarse_count) * 20'd448;
                            divide_denominator <= saturate12(dac_count);
                            divide_start       <= 1'b1;
                            shift_coarse       <= 1'b1;
                            shift_state        <= SHIFT_STEP;
                        end
                    end

                    default: shift_state <= SHIFT_IDLE;
                endcase
            end
        end
    end

    // The shift for a hand-over from the band the loop is in: across the coarse step measured in the search by its
    // own step, across another coarse step none (the loop then stays at the rail and a drift past it ends in a new
    // search), and within a coarse step by the capacitors' step. A zero shift while the steps are known shows in
    // the status register as a held hand-over.
    always_comb begin
        step_up = capacitor_up;
        step_down = capacitor_down;
        if (band[2:0] == 3'd7) step_up = band + 5'd1 == coarse_band ? coarse_up : 9'd0;
        if (band[2:0] == 3'd0) step_down = band == coarse_band ? coarse_down : 9'd0;
    end

    assign held_up = (band_step != 0 || coarse_step != 0) && step_up == 0;
    assign held_down = (band_step != 0 || coarse_step != 0) && step_down == 0;

    // loop presets, taken from the search or, for a reload, from the running loop and the overrides
    logic [4:0] preset_band;
    logic [8:0] preset_code;
    logic [1:0] preset_gain;
    logic [6:0] preset_trim;
    logic [4:0] loop_band;
    logic [8:0] loop_code;
    logic       loop_dither;
    logic [1:0] loop_gain;
    logic [6:0] loop_trim;
    logic       loop_inj_en, loop_ring_en;
    logic       loop_tracking, loop_pol_right;
    logic       reload;
    logic [3:0] acq_shift;
    logic [7:0] reach, track_step;
    logic [6:0] trim_hold;

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            preset_band   <= '0;
            preset_code   <= MID_CODE;
            preset_gain   <= 2'd1;
            preset_trim   <= 7'd64;
            apply_pending <= 1'b0;
            reload        <= 1'b0;
            trim_hold     <= 7'd64;
        end else begin
            apply_pending <= apply && loop_ring_en;
            reload        <= apply_pending;
            if (loop_ring_en) trim_hold <= loop_trim;
            if (apply_pending) begin
                preset_band <= override[0] ? band_register : loop_band;
                preset_code <= override[0] ? code_register : loop_code;
                preset_gain <= override[0] ? gain_register : loop_gain;
                preset_trim <= override[1] ? trim_register : loop_trim;
            end else if (!loop_ring_en) begin
                preset_band <= search_band;
                preset_code <= search_code;
                preset_gain <= search_gain;
                preset_trim <= override[1] ? trim_register : trim_hold;
            end
        end
    end

    // The acquisition gear is scaled by the LSB measured in the search, so its step holds in frequency. The
    // tracking step comes from the reach that loop_control measures after the first acquisition.
    always_comb begin
        acq_shift = 4'd8;
        if (slip_step > 8'd48) acq_shift = 4'd9;
        else if (slip_step < 8'd20) acq_shift = 4'd7;
    end

    loop_control #(.FRAC(FRAC)) loop (
        .ck_ref(ck_ref),
        .rst_n(loop_run),
        .dec(dec),
        .pol(pol),
        .preset_band(preset_band),
        .preset_code(preset_code),
        .preset_frac(10'd512),
        .preset_gain(preset_gain),
        .preset_trim(preset_trim),
        .slip_step(slip_step),
        .settle_cycles(8'd2),
        .acq_cycles(16'd48),
        .acq_shift(acq_shift),
        .track_shift(4'd5),
        .servo(servo_enable),
        .band(loop_band),
        .code(loop_code),
        .dither(loop_dither),
        .gain(loop_gain),
        .trim(loop_trim),
        .inj_en(loop_inj_en),
        .ring_en(loop_ring_en),
        /* verilator lint_off PINCONNECTEMPTY */
        .bias_en(),
        .div_rst_n(),
        /* verilator lint_on PINCONNECTEMPTY */
        .reload(reload),
        .freeze(freeze),
        .step_up(step_up),
        .step_down(step_down),
        .tracking(loop_tracking),
        .pol_right(loop_pol_right),
        .reach_on(1'b1),
        .reach(reach),
        .track_step(track_step)
    );

    // The search drives the codes until loop_control loads its presets, on the edge its ring_en rises. The
    // search counts at whole codes, so its dither is low.
    assign band = loop_ring_en ? loop_band : search_band;
    assign code = loop_ring_en ? loop_code : search_code;
    assign dither = loop_ring_en && loop_dither;
    assign gain = loop_ring_en ? loop_gain : search_gain;
    assign trim = loop_ring_en ? loop_trim : preset_trim;
    assign inj_en = cal || loop_inj_en;

    // lock qualification on the copy chosen when it starts
    logic [1:0]  lock_select;
    logic [3:0]  lock_position;
    logic [3:0]  position_drift;
    logic [1:0]  prime;
    logic [3:0]  coarse, coarse_last, coarse_delta;
    logic [12:0] qualified;
    logic [12:0] window;
    logic        lock_held;
    logic        qualify;
    logic [6:0]  check_cycles;
    logic [12:0] check_sum;
    logic [7:0]  losses;

    assign coarse = from_gray(copy(copies_sync, lock_select));
    assign coarse_delta = coarse - coarse_last;

    always_comb begin
        case (window_select)
            2'd1: window = 13'd64;
            2'd2: window = 13'd1024;
            2'd3: window = 13'd4096;
            default: window = 13'd256;
        endcase
    end

    // A ring that slips moves where ck_ref captures in the divider cycle without changing the count, so the
    // position may stray by one read step and no more, and the held copy stays two ring cycles or more away
    // from the capture edge.
    assign position_drift = now_position - lock_position;
    assign qualify = loop_tracking && loop_inj_en && loop_pol_right && code >= RAIL_MARGIN
                     && code <= 9'd511 - RAIL_MARGIN && coarse_delta == 4'd1
                     && (position_drift == 4'd0 || position_drift == 4'd1 || position_drift == 4'd15);

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            lock_select <= 2'd1;
            lock_position <= '0;
            prime       <= '0;
            coarse_last <= '0;
            qualified   <= '0;
            lock_held   <= 1'b0;
            losses      <= '0;
        end else begin
            coarse_last <= coarse;
            if (state != LOOP || lost_sync || restart || restart_search) begin
                prime     <= '0;
                qualified <= '0;
                lock_held <= 1'b0;
            end else if (prime == 0) begin
                lock_select <= farthest(now_position);
                lock_position <= now_position;
                prime       <= 2'd1;
            end else if (prime == 1) begin
                prime <= 2'd2;
            end else if (qualify) begin
                if (qualified == window) lock_held <= 1'b1;
                else qualified <= qualified + 1'b1;
            end else begin
                if (lock_held && losses != 8'hff) losses <= losses + 1'b1;
                prime     <= '0;
                qualified <= '0;
                lock_held <= 1'b0;
            end
        end
    end

    // The divider-domain watchdog clears lock at once, because the logic on ck_ref stops with its clock.
    assign lock = lock_held && !ref_lost;

    // Frequency check over 64 cycles: an error over 0.5 % restarts the search. It counts through the
    // polarity ramps too, because a ring that slips keeps injecting only between them; one ramp of eight
    // cycles at 1 % adds 1.3 ring cycles.
    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            check_cycles   <= '0;
            check_sum      <= '0;
            restart_search <= 1'b0;
        end else begin
            restart_search <= 1'b0;
            if (state != LOOP || lost_sync || restart_search || !loop_ring_en) begin
                check_cycles <= '0;
                check_sum    <= '0;
            end else if (check_cycles == 7'd64) begin
                check_cycles <= '0;
                check_sum    <= '0;
                restart_search <= (check_sum > 13'd1024 ? check_sum - 13'd1024 : 13'd1024 - check_sum)
                                  > RESTART_ERROR;
            end else begin
                check_cycles <= check_cycles + 1'b1;
                check_sum    <= check_sum + 13'(fine_delta);
            end
        end
    end

    // read-back
    always_comb begin
        case (reg_addr)
            ADDR_CONTROL: reg_rdata = control;
            ADDR_OVERRIDE: reg_rdata = {5'd0, override};
            ADDR_BAND: reg_rdata = {3'd0, band};
            ADDR_CODE_LOW: reg_rdata = code[7:0];
            ADDR_CODE_HIGH: reg_rdata = {5'd0, gain, code[8]};
            ADDR_TRIM: reg_rdata = {1'b0, trim};
            ADDR_OTRIM: reg_rdata = {2'd0, otrim};
            ADDR_STATUS: reg_rdata = {held_down, held_up, cal_fault, loop_pol_right, loop_tracking, cal_done,
                                      search_failed, lock};
            ADDR_STATE: reg_rdata = {park, lock_select, state};
            ADDR_BAND_STEP: reg_rdata = step_select ? coarse_step[8:1] : band_step[8:1];
            ADDR_SLIP: reg_rdata = slip_step;
            ADDR_RETRIES: reg_rdata = {cal_retries, retries};
            ADDR_LOSSES: reg_rdata = losses;
            ADDR_DAC: reg_rdata = |dac_count[12:8] ? 8'hff : dac_count[7:0];
            ADDR_REACH: reg_rdata = reach;
            ADDR_TRACK_STEP: reg_rdata = track_step;
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
