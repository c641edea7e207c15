// Start-up, polarity and tracking control of the injection-locked ring, on ck_ref.
//
// After reset we turn on the bias and the ring with the preset codes, wait settle_cycles, then read the
// polarity with injection off: two reads of pol = 1 in a row enable injection, anything else slips the ring
// by half a period (code + slip_step for three cycles) and reads again. While injecting, the tracker integrates every
// decision whose own pol read is right, in the acquisition gear for acq_cycles and then in the tracking gear,
// where the skew servo also runs. Two wrong pol reads in a row while injecting stop injection and slip.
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
    output logic [1:0]      gain,
    output logic [6:0]      trim,
    output logic            inj_en,
    output logic            ring_en,
    output logic            bias_en,
    output logic            div_rst_n
);

    typedef enum logic [2:0] {IDLE, SETTLE, CHECK, SLIP, INJECT} state_t;

    localparam logic [15:0] CHECK_WAIT = 16'd2;
    localparam logic [15:0] SLIP_CYCLES = 16'd3;

    state_t      state;
    logic [15:0] count;
    logic        load;
    logic        settled;
    logic        tracking;
    logic [1:0]  sync;
    logic        reset_n;
    logic        rise_dec;
    logic        rise_pol;
    logic        rise_valid;
    logic        fall_valid;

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

    // sequencer
    always_ff @(posedge ck_ref or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            count     <= '0;
            load      <= 1'b0;
            settled   <= 1'b0;
            tracking  <= 1'b0;
            inj_en    <= 1'b0;
            ring_en   <= 1'b0;
            bias_en   <= 1'b0;
            div_rst_n <= 1'b0;
            band      <= '0;
            gain      <= '0;
        end else begin
            load <= 1'b0;
            case (state)
                IDLE: begin
                    bias_en   <= 1'b1;
                    ring_en   <= 1'b1;
                    div_rst_n <= 1'b1;
                    band      <= preset_band;
                    gain      <= preset_gain;
                    load      <= 1'b1;
                    count     <= {8'd0, settle_cycles};
                    state     <= SETTLE;
                end

                SETTLE: begin
                    if (count == 0) begin
                        count <= CHECK_WAIT;
                        state <= CHECK;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                CHECK: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else if (pol && rise_pol) begin
                        inj_en   <= 1'b1;
                        settled  <= 1'b0;
                        tracking <= 1'b0;
                        count    <= acq_cycles;
                        state    <= INJECT;
                    end else begin
                        count <= SLIP_CYCLES - 1'b1;
                        state <= SLIP;
                    end
                end

                SLIP: begin
                    if (count == 0) begin
                        count <= CHECK_WAIT;
                        state <= CHECK;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                INJECT: begin
                    settled <= 1'b1;
                    if (settled && !pol && !rise_pol) begin
                        inj_en   <= 1'b0;
                        settled  <= 1'b0;
                        tracking <= 1'b0;
                        count    <= SLIP_CYCLES - 1'b1;
                        state    <= SLIP;
                    end else if (count != 0) begin
                        count <= count - 1'b1;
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
        .shift(tracking ? track_shift : acq_shift),
        .slip(state == SLIP),
        .slip_step(slip_step),
        .code(code)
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
