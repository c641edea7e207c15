// sampler model: decision and polarity latches
`timescale 1ps / 1fs

module sampler_model (
    input  logic smp,
    input  logic stb,
    input  real  phase,
    input  real  phase_ps,
    input  real  rate,
    input  real  offset_ps,
    output logic dec,
    output logic pol
);

    real null_ps = 0.0;             // the ring offset at which decisions balance
    real delay_ps = 10.0;

    real now_phase;

    initial begin
        dec = 1'b0;
        pol = 1'b0;
    end

    // early (dec high) when the injected crossing comes before the null
    always @(posedge stb) dec <= #(delay_ps) offset_ps < null_ps;

    // p2 - p6 at the pulse centre tells which crossing of p0 is nearer
    always @(posedge smp) begin
        now_phase = phase + rate * ($realtime - phase_ps);
        pol <= #(delay_ps) now_phase - $floor(now_phase + 0.25) < 0.25;
    end

endmodule
