// idac model over every band: a band table, the DAC's gain select and a temperature drift
`timescale 1ps / 1fs

module idac_bands_model (
    input  logic [4:0] band,
    input  logic [8:0] code,
    input  logic       dither,
    input  logic [1:0] gain,
    input  logic       bias_en,
    output real        freq_hz
);

    // Bands rise geometrically from band_low_hz, and one LSB moves the frequency by lsb_share[gain] of the
    // band's mid-code frequency. Each step of the coarse current (band bits 3 and 4) multiplies the frequency by
    // coarse_step besides, which below 1 / band_ratio puts a band below the one under it. The ring's bias
    // current rises with temperature, so a warmer ring runs faster by drift_per_c a degree.
    real band_low_hz = 1.9e9;
    real band_ratio = 1.0515;
    real lsb_share [4] = '{1.5e-4, 2.5e-4, 3.5e-4, 4.5e-4};
    real coarse_step = 1.0;
    real drift_per_c = 8.5e-4;
    real temperature_c = 27.0;
    real delay_ps = 50.0;

    function automatic real frequency(input int band_index, input int code_value, input int gain_index);
        return band_low_hz * (band_ratio ** band_index) * (coarse_step ** (band_index / 8))
               * (1.0 + lsb_share[gain_index] * (code_value - 256))
               * (1.0 + drift_per_c * (temperature_c - 27.0));
    endfunction

    // The coarse step that leaves the last band of a coarse step and the first of the next sharing overlap of
    // the narrower one's span from code 0 to 511 at the given gain, as the ring bench reads band_overlap.
    function automatic real coarse_step_for(input real overlap, input int gain_index);
        real share;
        share = lsb_share[gain_index];
        return (1.0 + 255.0 * share - overlap * 511.0 * share) / (1.0 - 256.0 * share) / band_ratio;
    endfunction

    // the dither leg weighs one LSB
    always @(band or code or dither or gain or bias_en or temperature_c)
        freq_hz <= #(delay_ps) bias_en ? frequency(int'(band), int'(code) + int'(dither), int'(gain)) : 0.0;

endmodule
