// Start-up, polarity and tracking control of the injection-locked ring, on ck_ref.
//
// After reset we turn on the bias and the ring with the preset codes, wait settle_cycles and search for the
// polarity with injection off. The search ramps the code by slip_step every cycle, down from a ring that reads
// right until it leaves by the bottom edge of the right half period, then up until both reads of a cycle are
// right again, where injection starts with p0's crossing one to two ramp steps inside that edge. While
// injecting, the tracker integrates every decision whose own pol read is right, in the acquisition gear for
// acq_cycles and then in the tracking gear, where the skew servo also runs, and two wrong pol reads in a row
// stop injection and search again. With reach_on, the first acquisition is followed by a pull of the code
// down at the acquisition step until a pol read goes wrong. The LSBs pulled (the reach) measure the locking
// range, and the tracking step is taken in proportion to them; the code then returns and acquires again.
// Sixteen cycles of decisions that all ask the same way double the tracking step, up to four times, until a
// decision asks the other way, so a fast drift is followed with a step sized for the bandwidth. Near a rail of
// the DAC the tracking gear hands over to the next band, with the code shifted by step_up or step_down so the
// frequency stays put, and reload takes new presets while running.
module loop_control #(
    parameter int FRAC = 10,
    parameter int SERVO_FRAC = 8
) (
    input  logic            ck_ref,
    input  logic            rst_n,
    input  logic            dec,
    input  logic            pol,

    // presets
    input  logic [4:0]      preset_band,
    input  logic [8:0]      preset_code,
    input  logic [FRAC-1:0] preset_frac,
    input  logic [1:0]      preset_gain,
    input  logic [6:0]      preset_trim,
    input  logic [7:0]      slip_step,
    input  logic [7:0]      settle_cycles,
    input  logic [15:0]     acq_cycles,
    input  logic [3:0]      acq_shift,
    input  logic [3:0]      track_shift,
    input  logic            servo,

    output logic [4:0]      band,
    output logic [8:0]      code,
    output logic            dither,
    output logic [1:0]      gain,
    output logic [6:0]      trim,
    output logic            inj_en,
    output logic            ring_en,
    output logic            bias_en,
    output logic            div_rst_n,

    // run-time controls
    input  logic            reload,
    input  logic            freeze,
    input  logic [8:0]      step_up,
    input  logic [8:0]      step_down,
    output logic            tracking,
    output logic            pol_right,

    // tracking step from the measured reach
    input  logic            reach_on = 1'b0,
    output logic [7:0]      reach,
    output logic [7:0]      track_step
);

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, INJECT} state_t;
    typedef enum logic [1:0] {FIRST, DOWN, UP} seek_t;

    // Ramp cycles before injection is enabled whatever pol says. A search at 1 % a cycle takes at most 8,
    // for a ring that starts on the bottom edge and has to go round once.
    localparam logic [15:0] SEARCH_CYCLES = 16'd8;

    // Tracking step in fractional LSBs for an LSB of reach, in 32nds. The loop's gain goes as the step times
    // the phase an LSB of detuning makes, and that phase is about the locking range's share of a cycle over its
    // LSBs, so a step in proportion to the reach holds the bandwidth whatever the correction per injection is.
    // The value puts the model bench's bandwidth near 1 MHz.
    localparam logic [7:0] STEP_PER_REACH = 8'd15;
    // slew boost
    localparam logic [3:0] BOOST_RUN = 4'd15;
    localparam logic [1:0] BOOST_MOST = 2'd2;
    // After the pull the code is back at its acquired level, and a short acquisition lets the ring settle.
    localparam logic [15:0] RETURN_CYCLES = 16'd8;
    // The pull stops short of the DAC's bottom, and a reach this long saturates.
    localparam logic [8:0] PULL_FLOOR = 9'd8;
    localparam logic [8:0] REACH_MOST = 9'd255;

    state_t      state;
    seek_t       seek;
    seek_t       seek_next;
    logic [15:0] count;
    logic        settled;
    logic [1:0]  sync;
    logic        reset_n;
    logic        rise_dec;
    logic        rise_pol;
    logic        rise_valid;
    logic        fall_valid;
    logic        right;
    logic        found;
    logic        ramp;
    logic        rising;
    logic        armed;
    logic        load;
    logic [8:0]  whole;
    logic        hand_up;
    logic        hand_down;
    logic        hand_pending;
    logic [4:0]  hand_band;
    logic [5:0]  holdoff;
    logic        measured;
    logic        pulling;
    logic        reach_end;
    logic [8:0]  kept;
    logic [8:0]  pulled;
    logic [7:0]  scaled;
    logic        agree;
    logic        run_early;
    logic [3:0]  run_cycles;
    logic [1:0]  boost;
    logic [15:0] base_step;

    // Codes at which the tracking gear hands over to the next band. The shift keeps the fraction, and the
    // band moves on the edge after the level's shift, which is the edge where the code follows it.
    localparam logic [8:0] RAIL_LOW = 9'd32;
    localparam logic [8:0] RAIL_HIGH = 9'd479;

    // reset synchroniser, asserted at once and released on ck_ref
    always_ff @(posedge ck_ref or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end
    assign reset_n = sync[1];

    // The decision of the injection on I rising is read at the falling edge and used at the next rising
    // edge together with the one on I falling, which is read there directly.
    always_ff @(negedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            rise_dec <= 1'b0;
            rise_pol <= 1'b0;
        end else begin
            rise_dec <= dec;
            rise_pol <= pol;
        end
    end

    // The injection on I rising that coincides with inj_en going high is a race, so the rise decisions
    // count only from the cycle after.
    assign fall_valid = inj_en && pol;
    assign rise_valid = inj_en && settled && rise_pol;

    // Search. A ramp requested on an edge moves the code from that edge on, so the reads at the next edge
    // are a cycle old, which gives the one ramp cycle of overshoot past the edge of the right half period.
    assign right = pol && rise_pol;

    // The ramp starts down if either first read is right, so a ring inside the right half period or on either
    // of its edges leaves by the bottom edge. It turns up at the first wrong read of the latest strobe; the
    // older read can still show the ring past the top edge, where drift took it before the DAC caught up.
    always_comb begin
        seek_next = seek;
        if (seek == FIRST && (pol || rise_pol)) seek_next = DOWN;
        else if (seek == FIRST) seek_next = UP;
        else if (seek == DOWN && !pol) seek_next = UP;
    end

    // Going up, a right read counts as the entry at the bottom edge only when a wrong read came before it
    // with the up ramp running in between (armed). Otherwise it can be a ring drifting down over the top
    // edge while the DAC turns, so the ramp goes on.
    assign found = state == SEARCH && ((seek == UP && armed && right) || count == 0);
    assign ramp = state == SEARCH && !found;

    // The tracker and servo take their presets on the edge that turns the ring on, so the DAC never starts
    // from code 0.
    assign load = state == IDLE || reload;

    // hand-over
    assign hand_up = state == INJECT && tracking && !hand_pending && holdoff == 0 && step_up != 0
                     && band != 5'd31 && whole >= RAIL_HIGH;
    assign hand_down = state == INJECT && tracking && !hand_pending && holdoff == 0 && step_down != 0
                       && band != 5'd0 && whole <= RAIL_LOW;
    assign pol_right = right;

    // reach: the pull ends at the first wrong pol read, the ring having left the locking range
    assign pulled = kept > whole ? kept - whole : 9'd0;
    assign reach_end = state == INJECT && pulling
                       && (!pol || !rise_pol || whole <= PULL_FLOOR || pulled >= REACH_MOST);
    assign scaled = 8'((13'(reach) * 13'(STEP_PER_REACH)) >> 5);
    assign track_step = scaled == 0 ? 8'd1 : scaled;

    // Runs count cycles whose two decisions agree with each other and with the run; anything else ends a run.
    assign agree = tracking && rise_valid && fall_valid && rise_dec == dec;
    assign base_step = reach_on ? 16'(track_step) : 16'd1 << track_shift;

    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            run_early  <= 1'b0;
            run_cycles <= '0;
            boost      <= '0;
        end else if (agree && (dec == run_early || (run_cycles == 0 && boost == 0))) begin
            run_early <= dec;
            if (run_cycles == BOOST_RUN) begin
                run_cycles <= '0;
                if (boost != BOOST_MOST) boost <= boost + 1'b1;
            end else begin
                run_cycles <= run_cycles + 1'b1;
            end
        end else if (agree) begin
            run_early  <= dec;
            run_cycles <= 4'd1;
            boost      <= '0;
        end else begin
            run_cycles <= '0;
            boost      <= '0;
        end
    end

    // sequencer
    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            seek      <= FIRST;
            rising    <= 1'b0;
            armed     <= 1'b0;
            count     <= '0;
            settled   <= 1'b0;
            tracking  <= 1'b0;
            inj_en    <= 1'b0;
            ring_en   <= 1'b0;
            bias_en   <= 1'b0;
            div_rst_n <= 1'b0;
            band      <= '0;
            gain      <= '0;
            hand_pending <= 1'b0;
            hand_band <= '0;
            holdoff   <= '0;
            measured  <= 1'b0;
            pulling   <= 1'b0;
            reach     <= '0;
        end else begin
            if (reach_end) begin
                pulling  <= 1'b0;
                measured <= 1'b1;
                reach    <= pulled >= REACH_MOST ? 8'd255 : pulled[7:0];
            end
            if (holdoff != 0) holdoff <= holdoff - 1'b1;
            hand_pending <= hand_up || hand_down;
            if (hand_up) hand_band <= band + 1'b1;
            else if (hand_down) hand_band <= band - 1'b1;
            if (hand_up || hand_down) holdoff <= '1;
            if (hand_pending) band <= hand_band;
            if (reload && state != IDLE) begin
                band <= preset_band;
                gain <= preset_gain;
            end

            case (state)
                IDLE: begin
                    bias_en   <= 1'b1;
                    ring_en   <= 1'b1;
                    div_rst_n <= 1'b1;
                    band      <= preset_band;
                    gain      <= preset_gain;
                    count     <= {8'd0, settle_cycles};
                    state     <= SETTLE;
                end

                SETTLE: begin
                    if (count == 0) begin
                        seek   <= FIRST;
                        rising <= 1'b0;
                        armed  <= 1'b0;
                        count  <= SEARCH_CYCLES;
                        state  <= SEARCH;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                SEARCH: begin
                    if (found) begin
                        inj_en   <= 1'b1;
                        settled  <= 1'b0;
                        tracking <= 1'b0;
                        count    <= acq_cycles;
                        state    <= INJECT;
                    end else begin
                        seek   <= seek_next;
                        rising <= seek_next == UP;
                        armed  <= armed || (rising && !rise_pol);
                        count  <= count - 1'b1;
                    end
                end

                INJECT: begin
                    settled <= 1'b1;
                    if (settled && !pol && !rise_pol) begin
                        inj_en   <= 1'b0;
                        settled  <= 1'b0;
                        tracking <= 1'b0;
                        seek     <= UP;
                        rising   <= 1'b0;
                        armed    <= 1'b0;
                        count    <= SEARCH_CYCLES;
                        state    <= SEARCH;
                    end else if (reach_end) begin
                        count <= acq_cycles < RETURN_CYCLES ? acq_cycles : RETURN_CYCLES;
                    end else if (count != 0) begin
                        count <= count - 1'b1;
                    end else if (reach_on && !measured) begin
                        pulling <= 1'b1;
                    end else begin
                        tracking <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    tracker #(.FRAC(FRAC)) integrator (
        .clk(ck_ref),
        .rst_n(reset_n),
        .load(load),
        .preset_code(preset_code),
        .preset_frac(preset_frac),
        .rise_valid(rise_valid),
        .rise_early(rise_dec),
        .fall_valid(fall_valid),
        .fall_early(dec),
        .step(tracking ? base_step << boost : 16'd1 << acq_shift),
        .pull(pulling),
        .recall(reach_end),
        .slip(ramp),
        .slip_down(seek_next == DOWN),
        .slip_step(slip_step),
        .freeze(freeze),
        .shift_up(hand_down),
        .shift_down(hand_up),
        .shift_lsb(hand_up ? step_up : step_down),
        .whole(whole),
        .kept(kept),
        .code(code),
        .dither(dither)
    );

    skew_servo #(.FRAC(SERVO_FRAC)) servo_loop (
        .clk(ck_ref),
        .rst_n(reset_n),
        .load(load),
        .preset_trim(preset_trim),
        .run(servo && tracking && rise_valid && fall_valid),
        .rise_early(rise_dec),
        .fall_early(dec),
        .trim(trim)
    );

endmodule
