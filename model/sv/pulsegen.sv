// pulsegen model: a pulse a fixed share of the ring period on each rising edge of x
`timescale 1ps / 1fs

module pulsegen_model (
    input  logic x,
    input  logic en,
    input  real  freq_hz,
    output logic inj,
    output logic smp,
    output logic stb
);

    real delay_ps = 20.0;
    real share = 0.25;

    real width_ps;

    initial begin
        inj = 1'b0;
        smp = 1'b0;
        stb = 1'b0;
    end

    // smp at the pulse centre, stb just after its trailing edge; all three fall with x
    always @(posedge x) begin
        width_ps = freq_hz > 0.0 ? share * 1e12 / freq_hz : share * 200.0;
        if (en) begin
            inj <= #(delay_ps) 1'b1;
            inj <= #(delay_ps + width_ps) 1'b0;
        end
        smp <= #(delay_ps + width_ps / 2.0) 1'b1;
        stb <= #(delay_ps + width_ps + 1.0) 1'b1;
    end

    always @(negedge x) begin
        smp <= 1'b0;
        stb <= 1'b0;
    end

endmodule
