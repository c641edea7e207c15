// Divider-domain count and reference watchdog, clocked by the divider's I and Q.
//
// A Gray counter steps on I rising, and three copies of it are taken on Q rising, I falling and Q falling, so
// the logic on ck_ref can always read a copy that changed a quarter divider period or more away from its own
// capture edge. The watchdog raises ref_lost when the reference's toggle has not moved for IDLE_LIMIT
// divider cycles, which still works while ck_ref has stopped.
module divider_count #(
    parameter int IDLE_LIMIT = 15
) (
    input  logic       div_i,
    input  logic       div_q,
    input  logic       rst_n,
    input  logic       ref_toggle,
    output logic [3:0] at_q_rise,
    output logic [3:0] at_i_fall,
    output logic [3:0] at_q_fall,
    output logic       ref_lost
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [3:0] binary;
    logic [3:0] gray;
    logic [3:0] next_binary;
    logic [2:0] seen;
    logic [3:0] idle;

    // reset, released on I
    always_ff @(posedge div_i or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // Gray count on I rising
    assign next_binary = binary + 1'b1;

    always_ff @(posedge div_i or negedge reset_n) begin
        if (!reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= next_binary;
            gray   <= next_binary ^ (next_binary >> 1);
        end
    end

    // copies on the other three edges
    always_ff @(posedge div_q or negedge reset_n) begin
        if (!reset_n) at_q_rise <= '0;
        else at_q_rise <= gray;
    end

    always_ff @(negedge div_i or negedge reset_n) begin
        if (!reset_n) at_i_fall <= '0;
        else at_i_fall <= gray;
    end

    always_ff @(negedge div_q or negedge reset_n) begin
        if (!reset_n) at_q_fall <= '0;
        else at_q_fall <= gray;
    end

    // reference watchdog
    always_ff @(posedge div_i or negedge reset_n) begin
        if (!reset_n) begin
            seen     <= '0;
            idle     <= '0;
            ref_lost <= 1'b0;
        end else begin
            seen <= {seen[1:0], ref_toggle};
            if (seen[2] != seen[1]) idle <= '0;
            else if (idle != 4'(IDLE_LIMIT)) idle <= idle + 1'b1;
            ref_lost <= idle == 4'(IDLE_LIMIT);
        end
    end

endmodule
