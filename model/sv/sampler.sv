// sampler model: decision and polarity latches, with the offset and its start-up trim
`timescale 1ps / 1fs

module sampler_model (
    input  logic       smp,
    input  logic       stb,
    input  real        phase,
    input  real        phase_ps,
    input  real        rate,
    input  real        offset_ps,
    input  logic       cal,
    input  logic [5:0] otrim,
    output logic       dec,
    output logic       pol
);

    real null_ps = 0.0;             // the ring offset at which decisions balance once calibrated
    real delay_ps = 10.0;
    real input_offset_ps = 0.0;     // the untrimmed offset; positive reads early more often
    // Offset removed by one code. The sampler bench read 0.40 ps at tt, and 0.96 and 0.20 ps at the retired
    // ss_hot and ff_cold corners; it has not been run at ss_cold and ff_hot yet.
    real otrim_step_ps = 0.5;
    real otrim_mid = 31.5;          // the code that leaves the offset untrimmed

    real now_phase;
    real residual_ps;

    initial begin
        dec = 1'b0;
        pol = 1'b0;
    end

    // residual offset
    // A wrapper that leaves otrim or cal open (unknown) gets the untrimmed offset and normal decisions.
    always @* begin
        if (^otrim === 1'bx)
            residual_ps = input_offset_ps;
        else
            residual_ps = input_offset_ps - otrim_step_ps * (otrim - otrim_mid);
    end

    // early (dec high) when the injected crossing comes before the null; with cal high the inputs are tied and
    // dec shows the residual's sign alone
    always @(posedge stb) begin
        if (cal === 1'b1)
            dec <= #(delay_ps) residual_ps > 0.0;
        else
            dec <= #(delay_ps) offset_ps < null_ps + residual_ps;
    end

    // p2 - p6 at the pulse centre tells which crossing of p0 is nearer
    always @(posedge smp) begin
        now_phase = phase + rate * ($realtime - phase_ps);
        pol <= #(delay_ps) now_phase - $floor(now_phase + 0.25) < 0.25;
    end

endmodule
