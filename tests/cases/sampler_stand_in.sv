// Sampler model with the calibration inputs, standing in for the tests of the logic bench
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

    real null_ps = 0.0;
    real delay_ps = 10.0;
    real input_offset_ps = 0.0;
    real otrim_step_ps = 0.5;

    real now_phase, residual_ps;

    initial begin
        dec = 1'b0;
        pol = 1'b0;
    end

    always @(posedge stb) begin
        residual_ps = input_offset_ps + otrim_step_ps * (31.5 - otrim);
        if (cal) dec <= #(delay_ps) residual_ps > 0.0;
        else dec <= #(delay_ps) offset_ps < null_ps + residual_ps;
    end

    always @(posedge smp) begin
        now_phase = phase + rate * ($realtime - phase_ps);
        pol <= #(delay_ps) now_phase - $floor(now_phase + 0.25) < 0.25;
    end

endmodule
