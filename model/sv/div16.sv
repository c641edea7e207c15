// div16 model: Johnson counter on the ring's p0, its I and Q taps, and the forwarded clocks' park gate
`timescale 1ps / 1fs

module div16_model (
    input  real        phase,
    input  real        phase_ps,
    input  real        rate,
    input  logic       rst_n,
    input  logic       park,
    output logic [7:0] st,
    output logic       i,
    output logic       q,
    output logic       fwd_i,
    output logic       fwd_q
);

    // The count steps on p0 rising and st shows it delay_ps later, moved by up to ±jitter_ps, so the delay
    // may exceed a ring period. skip swallows that many p0 edges after reset, which sets where the count
    // sits against the reference.
    real delay_ps = 30.0;
    real jitter_ps = 0.0;
    int  skip = 0;
    int  seed = 1;

    // The longest wait before the ring's phase is read again, so an injection that moves it is followed.
    real poll_ps = 60.0;

    real now_phase, next_phase, wait_ps, moved_ps;
    logic [7:0] count;
    int  skipped;
    logic park_i, park_q;

    initial begin
        st = '0;
        count = '0;
        park_i = 1'b1;
        park_q = 1'b1;
        skipped = 0;
    end

    always @(negedge rst_n) begin
        count = '0;
        st <= '0;
    end

    // p0 rising edges at whole cycles of the ring's phase
    always begin
        if (rate <= 0.0) begin
            @(rate);
            next_phase = $floor(phase + rate * ($realtime - phase_ps)) + 1.0;
        end else begin
            now_phase = phase + rate * ($realtime - phase_ps);
            if (now_phase >= next_phase - 1e-6) begin
                next_phase = next_phase + 1.0;
                if (!rst_n) begin
                    skipped = 0;
                end else if (skipped < skip) begin
                    skipped++;
                end else begin
                    count = {count[6:0], !count[7]};
                    moved_ps = delay_ps + jitter_ps * $dist_uniform(seed, -1000, 1000) / 1000.0;
                    st <= #(moved_ps) count;
                end
            end else begin
                wait_ps = (next_phase - now_phase) / rate;
                #(wait_ps > poll_ps ? poll_ps : wait_ps + 0.001);
            end
        end
    end

    assign i = st[0];
    assign q = st[4];

    // Each output parks on its own falling edge, and Q follows I's gate, so a release starts with a whole
    // I pulse and the order I, Q holds. Both stay parked while the divider is held in reset.
    always @(negedge i or negedge rst_n) park_i <= !rst_n || park;
    always @(negedge q or negedge rst_n) park_q <= !rst_n || park_i;

    assign fwd_i = i && !park_i;
    assign fwd_q = q && !park_q;

endmodule
