// rx model: receiver with a signed rise/fall skew trim
`timescale 1ps / 1fs

module rx_model (
    input  logic       in,
    input  logic [6:0] trim,
    output logic       out
);

    // set by the testbench from the corner's fit: rise minus fall at trim codes 0, 32, 64, 96 and 127
    real delay_ps = 20.0;
    real skew_ps [5] = '{0.0, 0.0, 0.0, 0.0, 0.0};

    real rise_ps;

    function automatic real skew_at(input int code);
        int  segment;
        real low, high;
        segment = code >= 96 ? 3 : code / 32;
        low = segment * 32.0;
        high = segment == 3 ? 127.0 : low + 32.0;
        return skew_ps[segment] + (skew_ps[segment + 1] - skew_ps[segment]) * (code - low) / (high - low);
    endfunction

    // The whole I-path skew sits on the rising edge, so a rise/fall difference reaches the injections as
    // measured on the transistor path.
    always @(in) begin
        rise_ps = delay_ps + skew_at(int'(trim));
        if (in) out <= #(rise_ps) 1'b1;
        else out <= #(delay_ps) 1'b0;
    end

endmodule
