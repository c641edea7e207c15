// Rise/fall skew servo on rx_i's trim.
//
// A late rising path means the injection on I rising finds the ring already past its crossing, so that
// decision reads early (1) more often than the one on I falling. A higher trim makes the rising edge
// earlier, so the trim counts up on a rise-only early and down on a fall-only early.
module skew_servo #(
    parameter int FRAC = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [6:0] preset_trim,
    input  logic       run,
    input  logic       rise_early,
    input  logic       fall_early,
    output logic [6:0] trim
);

    logic [6 + FRAC:0] level;

    assign trim = level[6 + FRAC:FRAC];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level <= '0;
        end else if (load) begin
            level <= {preset_trim, 1'b1, {(FRAC - 1){1'b0}}};
        end else if (run && rise_early != fall_early) begin
            if (rise_early && !(&level)) level <= level + 1'b1;
            else if (fall_early && |level) level <= level - 1'b1;
        end
    end

endmodule
