// ngspice d_cosim wrapper of loop_control, with presets read from preset.txt at time 0
`timescale 1ps / 1ps

module loop_cosim (
    input  wire [0:3]  in,
    output wire [0:27] out
);

    localparam int FRAC = 10;
    localparam int KEYS = 14;

    // The restored outputs switch a while after time 0, so the operating point and the first steps see the
    // outputs low, as they are before the first call.
    localparam int RESTORE_PS = 50;

    wire ck_ref = in[0];
    wire dec    = in[1];
    wire pol    = in[2];
    wire rst_n  = in[3];

    wire [4:0] band;
    wire [8:0] code;
    wire       dither;
    wire [1:0] gain;
    wire [6:0] trim;
    wire       inj_en, ring_en, bias_en, div_rst_n;
    reg        holding = 1'b0;

    // node order of benches/cosim.inc, each bus least significant bit first; all low until a restore
    assign out = holding ? '0 : {band[0], band[1], band[2], band[3], band[4],
                  code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7], code[8], dither,
                  gain[0], gain[1],
                  trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], trim[6],
                  inj_en, ring_en, bias_en, div_rst_n};

    // presets
    reg [4:0]      preset_band;
    reg [8:0]      preset_code;
    reg [FRAC-1:0] preset_frac;
    reg [1:0]      preset_gain;
    reg [6:0]      preset_trim;
    reg [7:0]      slip_step;
    reg [7:0]      settle_cycles;
    reg [15:0]     acq_cycles;
    reg [3:0]      acq_shift;
    reg [3:0]      track_shift;
    reg            servo;
    reg            freeze;
    reg            restore;
    reg            restore_inj;

    integer          file, fields, value, index;
    reg [8*16-1:0]   key;
    reg [KEYS-1:0]   seen;
    reg [8*16-1:0]   names [KEYS];
    integer          limits [KEYS];

    // $error first, because ngspice carries on after the Verilog side stops and only the log shows it
    task automatic fail(input string message);
        $error("%s", message);
        $fatal(1);
    endtask

    task automatic take(input integer slot, input integer maximum);
        if (seen[slot]) fail($sformatf("preset.txt: %0s given twice", key));
        if (value < 0 || value > maximum)
            fail($sformatf("preset.txt: %0s = %0d outside 0..%0d", key, value, maximum));
        seen[slot] = 1'b1;
    endtask

    initial begin
        names[0] = "band";           limits[0] = 31;
        names[1] = "code";           limits[1] = 511;
        names[2] = "frac";           limits[2] = (1 << FRAC) - 1;
        names[3] = "gain";           limits[3] = 3;
        names[4] = "trim";           limits[4] = 127;
        names[5] = "slip_step";      limits[5] = 255;
        names[6] = "settle_cycles";  limits[6] = 255;
        names[7] = "acq_cycles";     limits[7] = 65535;
        names[8] = "acq_shift";      limits[8] = 15;
        names[9] = "track_shift";    limits[9] = 15;
        names[10] = "servo";         limits[10] = 1;
        names[11] = "freeze";        limits[11] = 1;
        names[12] = "restore";       limits[12] = 1;
        names[13] = "restore_inj";   limits[13] = 1;
        seen = '0;

        file = $fopen("preset.txt", "r");
        if (file == 0) fail($sformatf("loop_cosim: no preset.txt in the run folder"));
        while (!$feof(file)) begin
            key = 0;
            fields = $fscanf(file, " %s %d ", key, value);
            if (fields == 2) begin
                index = -1;
                for (int slot = 0; slot < KEYS; slot++)
                    if (key == names[slot]) index = slot;
                if (index < 0) fail($sformatf("preset.txt: unknown key %0s", key));
                take(index, limits[index]);
                case (index)
                    0: preset_band = value[4:0];
                    1: preset_code = value[8:0];
                    2: preset_frac = value[FRAC-1:0];
                    3: preset_gain = value[1:0];
                    4: preset_trim = value[6:0];
                    5: slip_step = value[7:0];
                    6: settle_cycles = value[7:0];
                    7: acq_cycles = value[15:0];
                    8: acq_shift = value[3:0];
                    9: track_shift = value[3:0];
                    10: servo = value[0];
                    11: freeze = value[0];
                    12: restore = value[0];
                    default: restore_inj = value[0];
                endcase
            end else if (fields > 0 || !$feof(file)) begin
                fail($sformatf("preset.txt: unreadable line after %0s", key));
            end
        end
        $fclose(file);

        for (int slot = 0; slot < KEYS; slot++)
            if (!seen[slot]) fail($sformatf("preset.txt: no %0s", names[slot]));
        $display("loop_cosim: band %0d code %0d frac %0d gain %0d trim %0d slip_step %0d settle_cycles %0d",
                 preset_band, preset_code, preset_frac, preset_gain, preset_trim, slip_step, settle_cycles);
        $display("loop_cosim: acq_cycles %0d acq_shift %0d track_shift %0d servo %0d freeze %0d",
                 acq_cycles, acq_shift, track_shift, servo, freeze);
        if (restore) begin
            holding = 1'b1;
            #(RESTORE_PS) restore_state();
            holding = 1'b0;
        end
    end

    // Restore: the logic starts injecting from the preset codes, as it stood in a settled run, so a short
    // transistor window needs no reset, search or polarity cycles. rst_n must stay high from time 0. INJECT is
    // the state enum's last member, which the name check below confirms. As on entering INJECT, the first
    // cycle takes no decision of the injection on I rising.
    task automatic restore_state();
        control.sync = 2'b11;
        control.state = control.state.last();
        if (control.state.name() != "INJECT") fail("loop_cosim: restore did not reach INJECT");
        control.settled = 1'b0;
        control.tracking = 1'b0;
        control.count = acq_cycles;
        control.inj_en = restore_inj;
        control.ring_en = 1'b1;
        control.bias_en = 1'b1;
        control.div_rst_n = 1'b1;
        control.band = preset_band;
        control.gain = preset_gain;
        control.rise_dec = 1'b0;
        control.rise_pol = 1'b1;
        control.integrator.level = {preset_code, preset_frac};
        control.integrator.marked = {preset_code, preset_frac};
        control.integrator.residue = '0;
        control.integrator.code = preset_code;
        control.integrator.dither = 1'b0;
        control.measured = 1'b0;
        control.pulling = 1'b0;
        control.reach = '0;
        control.run_early = 1'b0;
        control.run_cycles = '0;
        control.boost = '0;
        control.servo_loop.level = {preset_trim, 1'b1, 7'd0};
        $display("loop_cosim: restored in INJECT, inj_en %0d", restore_inj);
    endtask

    loop_control #(.FRAC(FRAC)) control (
        .ck_ref(ck_ref),
        .rst_n(rst_n),
        .dec(dec),
        .pol(pol),
        .preset_band(preset_band),
        .preset_code(preset_code),
        .preset_frac(preset_frac),
        .preset_gain(preset_gain),
        .preset_trim(preset_trim),
        .slip_step(slip_step),
        .settle_cycles(settle_cycles),
        .acq_cycles(acq_cycles),
        .acq_shift(acq_shift),
        .track_shift(track_shift),
        .servo(servo),
        .band(band),
        .code(code),
        .dither(dither),
        .gain(gain),
        .trim(trim),
        .inj_en(inj_en),
        .ring_en(ring_en),
        .bias_en(bias_en),
        .div_rst_n(div_rst_n),
        .reload(1'b0),
        .freeze(freeze),
        .step_up(9'd0),
        .step_down(9'd0),
        .tracking(),
        .pol_right()
    );

endmodule
