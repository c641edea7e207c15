// Tracking integrator with a first-order sigma-delta onto the DAC's dither bit.
//
// Every reference cycle takes up to two sampler decisions, each worth step fractional LSBs, down when the
// ring is early (dec = 1) and up when it is late. The integer part goes out on code and a first-order
// accumulator dithers the fraction onto dither, which idac weighs as one LSB on a leg of its own, so the dither
// never switches a binary carry. The integer part is held off both rails, at most 510 while tracking, so code
// plus dither stays within 511; at code 511 (a preset or a slip) the carry is dropped and dither stays low, so
// the DAC never asks for 512. A slip request adds slip_step to the code that leaves the block, or takes it off
// with slip_down, without touching the state. A shift moves the level by whole LSBs and keeps its fraction, and
// freeze holds the level while the dither runs on. Pull moves the level down by two steps a cycle whatever the
// decisions say, the level from before the pull is kept, and recall goes back to it.
module tracker #(
    parameter int FRAC = 10
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            load,
    input  logic [8:0]      preset_code,
    input  logic [FRAC-1:0] preset_frac,
    input  logic            rise_valid,
    input  logic            rise_early,
    input  logic            fall_valid,
    input  logic            fall_early,
    input  logic [15:0]     step,
    input  logic            pull,
    input  logic            recall,
    input  logic            slip,
    input  logic            slip_down,
    input  logic [7:0]      slip_step,
    input  logic            freeze,
    input  logic            shift_up,
    input  logic            shift_down,
    input  logic [8:0]      shift_lsb,
    output logic [8:0]      whole,
    output logic [8:0]      kept,
    output logic [8:0]      code,
    output logic            dither
);

    localparam int WIDTH = 9 + FRAC;
    localparam logic signed [WIDTH+1:0] LOW = {2'b00, 9'd1, {FRAC{1'b0}}};
    localparam logic signed [WIDTH+1:0] HIGH = {2'b00, 9'd510, {FRAC{1'b1}}};

    logic [WIDTH-1:0]        level;
    logic [FRAC-1:0]         residue;
    logic [WIDTH-1:0]        marked;
    logic signed [WIDTH+1:0] amount;
    logic signed [WIDTH+1:0] shift_level;
    logic signed [WIDTH+1:0] sum;
    logic [FRAC:0]           residue_sum;
    logic [9:0]              raised;
    logic [9:0]              lowered;

    assign amount = (WIDTH + 2)'(step);
    assign shift_level = {2'b00, shift_lsb, {FRAC{1'b0}}};
    assign whole = level[WIDTH-1:FRAC];
    assign kept = marked[WIDTH-1:FRAC];

    // decisions into the integrator, saturated at the rails
    always_comb begin
        sum = {2'b00, level};
        if (pull && !freeze) sum = sum - (amount <<< 1);
        else begin
            if (rise_valid && !freeze) sum = rise_early ? sum - amount : sum + amount;
            if (fall_valid && !freeze) sum = fall_early ? sum - amount : sum + amount;
        end
        if (shift_up) sum = sum + shift_level;
        else if (shift_down) sum = sum - shift_level;
        if (sum < LOW) sum = LOW;
        else if (sum > HIGH) sum = HIGH;
    end

    assign residue_sum = {1'b0, residue} + {1'b0, level[FRAC-1:0]};
    assign raised = {1'b0, level[WIDTH-1:FRAC]} + {2'b00, slip_step};
    assign lowered = {1'b0, level[WIDTH-1:FRAC]} - {2'b00, slip_step};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level   <= '0;
            marked  <= '0;
            residue <= '0;
            code    <= '0;
            dither  <= 1'b0;
        end else if (load) begin
            level   <= {preset_code, preset_frac};
            marked  <= {preset_code, preset_frac};
            residue <= '0;
            code    <= preset_code;
            dither  <= 1'b0;
        end else begin
            level   <= recall ? marked : sum[WIDTH-1:0];
            if (!pull) marked <= level;
            residue <= residue_sum[FRAC-1:0];
            if (slip && slip_down) code <= lowered[9] ? 9'd0 : lowered[8:0];
            else if (slip) code <= raised[9] ? 9'd511 : raised[8:0];
            else code <= level[WIDTH-1:FRAC];
            dither  <= !slip && residue_sum[FRAC] && level[WIDTH-1:FRAC] != 9'd511;
        end
    end

endmodule
