// rx model: receiver with a signed rise/fall skew trim
`timescale 1ps / 1fs

module rx_model (
    input  logic       in,
    input  logic [6:0] trim,
    output logic       out
);

    // set by the testbench from the corner's fit
    real delay_ps = 20.0;
    real skew_ps = 0.0;             // rise minus fall at trim 64
    real trim_ps = 0.0;             // skew change a trim code

    real rise_ps;

    // The whole I-path skew sits on the rising edge, so a rise/fall difference reaches the injections as
    // measured on the transistor path.
    always @(in) begin
        rise_ps = delay_ps + skew_ps + trim_ps * ($itor(trim) - 64.0);
        if (in) out <= #(rise_ps) 1'b1;
        else out <= #(delay_ps) 1'b0;
    end

endmodule
