// sourcelock tile model: the blocks' real-number models around the loop's own logic
`timescale 1ps / 1fs

module tile_model (
    input  logic        ref_i,
    input  logic        ref_q,
    input  logic        rst_n,
    input  logic [4:0]  preset_band,
    input  logic [8:0]  preset_code,
    input  logic [9:0]  preset_frac,
    input  logic [6:0]  preset_trim,
    input  logic [7:0]  slip_step,
    input  logic [7:0]  settle_cycles,
    input  logic [15:0] acq_cycles,
    input  logic [3:0]  acq_shift,
    input  logic [3:0]  track_shift,
    input  logic        servo,
    input  logic        reach_on
);

    logic       ri, rq, ck_ref, x, inj, smp, stb, dec, pol, rising;
    logic [4:0] band;
    logic [8:0] code;
    logic       dither;
    logic [1:0] gain;
    logic [6:0] trim;
    logic       inj_en, ring_en, bias_en, div_rst_n, tracking, pol_right;
    real        freq_hz, phase, phase_ps, rate, offset_ps;

    rx_model rx_i (.in(ref_i), .trim(trim), .out(ri));
    rx_model rx_q (.in(ref_q), .trim(7'd64), .out(rq));
    outbuf_model ck_buffer (.in(ri), .out(ck_ref));
    xor2_model combiner (.a(ri), .b(rq), .y(x));
    idac_model dac (.band(band), .code(code), .dither(dither), .bias_en(bias_en), .freq_hz(freq_hz));
    pulsegen_model pulse (.x(x), .en(inj_en), .freq_hz(freq_hz), .inj(inj), .smp(smp), .stb(stb));
    ring_model ring (.inj(inj), .en(ring_en), .freq_hz(freq_hz), .phase(phase), .phase_ps(phase_ps),
                     .rate(rate), .offset_ps(offset_ps), .rising(rising));
    sampler_model sampler (.smp(smp), .stb(stb), .phase(phase), .phase_ps(phase_ps), .rate(rate),
                           .offset_ps(offset_ps), .cal(1'b0), .otrim(), .dec(dec), .pol(pol));

    loop_control control (.*, .preset_gain(2'd1), .reload(1'b0), .freeze(1'b0), .step_up(9'd0),
                          .step_down(9'd0), .reach(), .track_step());

endmodule
