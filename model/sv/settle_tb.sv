// Settling run of the tile model: references, reset release and a per-cycle trace, from model.fit
`timescale 1ps / 1fs

module settle_tb;

    localparam int KEYS = 29;

    string names [KEYS] = '{"fref_hz", "cycles", "fit_band", "fit_code", "fit_hz", "lsb_hz", "beta", "share",
                            "skew_trim0_ps", "skew_trim32_ps", "skew_trim64_ps", "skew_trim96_ps",
                            "skew_trim127_ps", "upstream_ps", "null_ps", "start_phase", "preset_code",
                            "preset_frac", "preset_trim", "slip_step", "settle_cycles", "acq_cycles",
                            "acq_shift", "track_shift", "servo", "path_delay_ps", "step_ps", "span",
                            "reach_on"};
    real   values [KEYS];
    integer trace;
    bit    seen [KEYS];

    logic        ref_i = 1'b0;
    logic        ref_q = 1'b0;
    logic        rst_n = 1'b0;
    logic [8:0]  preset_code;
    logic [9:0]  preset_frac;
    logic [6:0]  preset_trim;
    logic [7:0]  slip_step, settle_cycles;
    logic [15:0] acq_cycles;
    logic [3:0]  acq_shift, track_shift;
    logic        servo;
    logic        reach_on;

    tile_model tile (
        .ref_i(ref_i), .ref_q(ref_q), .rst_n(rst_n),
        .preset_band(5'(int'(values[2]))), .preset_code(preset_code), .preset_frac(preset_frac),
        .preset_trim(preset_trim), .slip_step(slip_step), .settle_cycles(settle_cycles),
        .acq_cycles(acq_cycles), .acq_shift(acq_shift), .track_shift(track_shift), .servo(servo),
        .reach_on(reach_on)
    );

    task automatic fail(input string message);
        $error("%s", message);
        $fatal(1);
    endtask

    function automatic real value(input string name);
        for (int slot = 0; slot < KEYS; slot++)
            if (names[slot] == name) return values[slot];
        $fatal(1, "settle_tb: no key %0s", name);
        return 0.0;
    endfunction

    // fit file
    initial begin : read_fit
        integer file, fields, slot;
        string  key;
        real    number;
        file = $fopen("model.fit", "r");
        if (file == 0) fail("settle_tb: no model.fit in the run folder");
        while (!$feof(file)) begin
            fields = $fscanf(file, " %s %f ", key, number);
            if (fields == 2) begin
                slot = -1;
                for (int index = 0; index < KEYS; index++) if (names[index] == key) slot = index;
                if (slot < 0) fail($sformatf("model.fit: unknown key %0s", key));
                if (seen[slot]) fail($sformatf("model.fit: %0s given twice", key));
                values[slot] = number;
                seen[slot] = 1'b1;
            end else if (fields > 0 || !$feof(file)) begin
                fail("model.fit: unreadable line");
            end
        end
        $fclose(file);
        for (int index = 0; index < KEYS; index++)
            if (!seen[index]) fail($sformatf("model.fit: no %0s", names[index]));
    end

    // block fits
    initial begin
        #0;
        tile.dac.fit_band = int'(value("fit_band"));
        tile.dac.fit_code = value("fit_code");
        tile.dac.fit_hz = value("fit_hz");
        tile.dac.lsb_hz = value("lsb_hz");
        tile.ring.beta = value("beta");
        tile.ring.span = value("span");
        tile.ring.start_phase = value("start_phase");
        tile.ring.phase = value("start_phase");
        tile.pulse.share = value("share");
        tile.pulse.delay_ps = value("path_delay_ps");
        tile.rx_i.skew_ps[0] = value("skew_trim0_ps");
        tile.rx_i.skew_ps[1] = value("skew_trim32_ps");
        tile.rx_i.skew_ps[2] = value("skew_trim64_ps");
        tile.rx_i.skew_ps[3] = value("skew_trim96_ps");
        tile.rx_i.skew_ps[4] = value("skew_trim127_ps");
        tile.sampler.null_ps = value("null_ps");
        preset_code = 9'(int'(value("preset_code")));
        preset_frac = 10'(int'(value("preset_frac")));
        preset_trim = 7'(int'(value("preset_trim")));
        slip_step = 8'(int'(value("slip_step")));
        settle_cycles = 8'(int'(value("settle_cycles")));
        acq_cycles = 16'(int'(value("acq_cycles")));
        acq_shift = 4'(int'(value("acq_shift")));
        track_shift = 4'(int'(value("track_shift")));
        servo = value("servo") != 0.0;
        reach_on = value("reach_on") != 0.0;
    end

    // references: Q a quarter period late, I's rising edges late by upstream_ps against its falling ones,
    // and every edge moved by step_ps from the middle of the run on
    real period_ps, skew_ps, shift_ps, moment_ps;
    int  cycles;
    initial begin
        #0;
        #0;
        period_ps = 1e12 / value("fref_hz");
        skew_ps = value("upstream_ps");
        cycles = int'(value("cycles"));
        fork
            begin
                #1000 rst_n = 1'b1;
            end
            begin
                for (int cycle = 0; cycle < cycles + 1; cycle++) begin
                    shift_ps = cycle >= cycles / 2 ? value("step_ps") : 0.0;
                    moment_ps = 500.0 + cycle * period_ps + shift_ps;
                    #(moment_ps + skew_ps / 2.0 - $realtime) ref_i = 1'b1;
                    #(moment_ps + period_ps / 4.0 - $realtime) ref_q = 1'b1;
                    #(moment_ps + period_ps / 2.0 - skew_ps / 2.0 - $realtime) ref_i = 1'b0;
                    #(moment_ps + 3.0 * period_ps / 4.0 - $realtime) ref_q = 1'b0;
                end
            end
        join
        $fclose(trace);
        $display("settle_tb: reach %0d LSB, tracking step %0d", tile.control.reach, tile.control.track_step);
        $display("settle_tb: %0d cycles done", cycles);
        $finish;
    end

    // per-cycle trace on ck_ref's rising edge
    int     cycle_count = 0;
    real    last_phase = 0.0;
    real    now_phase;
    real    rise_offset_ps, fall_offset_ps;
    logic   rise_early, fall_early, rise_pol, fall_pol;

    initial begin
        trace = $fopen("model_trace.txt", "w");
        $fwrite(trace, "cycle time_ps state inj_en tracking code level trim ring_cycles ");
        $fwrite(trace, "rise_offset_ps fall_offset_ps rise_early fall_early rise_pol fall_pol\n");
    end

    always @(posedge tile.stb) begin
        #20;
        if (tile.ri) begin
            rise_offset_ps = tile.offset_ps;
            rise_early = tile.dec;
            rise_pol = tile.pol;
        end else begin
            fall_offset_ps = tile.offset_ps;
            fall_early = tile.dec;
            fall_pol = tile.pol;
        end
    end

    always @(posedge tile.ck_ref) begin
        now_phase = tile.ring.phase_at($realtime);
        $fwrite(trace, "%0d %.3f %0d %0d %0d %0d %0d %0d %0d %.4f %.4f %0d %0d %0d %0d\n",
                cycle_count, $realtime, tile.control.state, tile.inj_en, tile.control.tracking, tile.code,
                tile.control.integrator.level, tile.trim, int'($floor(now_phase) - $floor(last_phase)),
                rise_offset_ps, fall_offset_ps, rise_early, fall_early, rise_pol, fall_pol);
        last_phase = now_phase;
        cycle_count++;
    end

endmodule
