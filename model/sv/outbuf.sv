// outbuf model: a fixed delay
`timescale 1ps / 1fs

module outbuf_model (
    input  logic in,
    output logic out
);

    real delay_ps = 6.0;

    always @(in) out <= #(delay_ps) in;

endmodule
