// xor2 model: symmetric edge combiner
`timescale 1ps / 1fs

module xor2_model (
    input  logic a,
    input  logic b,
    output logic y
);

    real delay_ps = 15.0;

    always @(a or b) y <= #(delay_ps) a ^ b;

endmodule
