// idac model: the ring's free-running frequency against band, code and dither, fitted at the corner
`timescale 1ps / 1fs

module idac_model (
    input  logic [4:0] band,
    input  logic [8:0] code,
    input  logic       dither,
    input  logic       bias_en,
    output real        freq_hz
);

    // One band's line through a measured code, which is what the loop sees near its preset. The fit
    // holds for fit_band only, so another band is an error.
    int  fit_band = 0;
    real fit_code = 256.0;
    real fit_hz = 4.8e9;
    real lsb_hz = 2.0e6;
    real delay_ps = 50.0;

    always @(band or code or dither or bias_en) begin
        if (bias_en && band != 5'(fit_band)) begin
            $error("idac_model: band %0d outside the fit (band %0d)", band, fit_band);
            $fatal(1);
        end
        freq_hz <= #(delay_ps) bias_en ? fit_hz + lsb_hz * ($itor(code) + $itor(dither) - fit_code) : 0.0;
    end

endmodule
