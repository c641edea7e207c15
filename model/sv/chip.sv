// sourcelock chip model: the blocks' real-number models over every band around the whole logic
`timescale 1ps / 1fs

module chip_model (
    input  logic       ref_i,
    input  logic       ref_q,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       fwd_i,
    output logic       fwd_q
);

    logic       ri, rq, ck_ref, x, inj, smp, stb, dec, pol, rising, div_i, div_q;
    logic [7:0] st;
    logic [4:0] band;
    logic [8:0] code;
    logic       dither;
    logic [1:0] gain;
    logic [6:0] trim;
    logic [5:0] otrim;
    logic       inj_en, ring_en, bias_en, div_rst_n, park, cal;
    real        freq_hz, phase, phase_ps, rate, offset_ps;

    rx_model rx_i (.in(ref_i), .trim(trim), .out(ri));
    rx_model rx_q (.in(ref_q), .trim(7'd64), .out(rq));
    outbuf_model ck_buffer (.in(ri), .out(ck_ref));
    xor2_model combiner (.a(ri), .b(rq), .y(x));
    idac_bands_model dac (.band(band), .code(code), .dither(dither), .gain(gain), .bias_en(bias_en),
                          .freq_hz(freq_hz));
    pulsegen_model pulse (.x(x), .en(inj_en), .freq_hz(freq_hz), .inj(inj), .smp(smp), .stb(stb));
    ring_model ring (.inj(inj), .en(ring_en), .freq_hz(freq_hz), .phase(phase), .phase_ps(phase_ps),
                     .rate(rate), .offset_ps(offset_ps), .rising(rising));
    sampler_model sampler (.smp(smp), .stb(stb), .phase(phase), .phase_ps(phase_ps), .rate(rate),
                           .offset_ps(offset_ps), .cal(cal), .otrim(otrim), .dec(dec), .pol(pol));
    div16_model divider (.phase(phase), .phase_ps(phase_ps), .rate(rate), .rst_n(div_rst_n), .park(park),
                         .st(st), .i(div_i), .q(div_q), .fwd_i(fwd_i), .fwd_q(fwd_q));

    sourcelock_logic logic_top (.*);

    invariants rules (.ck_ref(ck_ref), .inj(inj), .code(code), .dither(dither), .band(band), .park(park), .lock(lock),
                      .in_loop(logic_top.state == logic_top.LOOP), .reload(logic_top.reload),
                      .ring_on(logic_top.loop_ring_en), .phase(phase), .phase_ps(phase_ps), .rate(rate),
                      .rising(rising));

    // A bit of st or of a copy of the divider count that changed less than metastable_ps before ck_ref rose
    // leaves the logic's first synchroniser flop at a random level.
    real metastable_ps = 0.0;
    int  metastable_seed = 3;
    int  metastable_events = 0;
    real changed_ps [20];
    wire [19:0] sampled = {logic_top.at_q_fall, logic_top.at_i_fall, logic_top.at_q_rise, st};

    for (genvar index = 0; index < 20; index++) begin : watch
        always @(sampled[index]) changed_ps[index] = $realtime;
    end

    always @(posedge ck_ref) if (metastable_ps > 0.0) begin
        #0.5;
        for (int index = 0; index < 20; index++) begin
            if ($realtime - 0.5 - changed_ps[index] < metastable_ps) begin
                metastable_events++;
                if (index < 8) logic_top.st_meta[index] = 1'($dist_uniform(metastable_seed, 0, 1));
                else logic_top.copies_meta[index - 8] = 1'($dist_uniform(metastable_seed, 0, 1));
            end
        end
    end

endmodule
