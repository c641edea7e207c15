// Self-checking scenarios of the sourcelock logic around the chip model, one a run, chosen by +scenario
`timescale 1ps / 1fs

module logic_tb;

    logic       ref_i = 1'b0;
    logic       ref_q = 1'b0;
    logic       rst_n = 1'bx;
    logic       reg_we = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic [7:0] reg_rdata;
    logic       lock, fwd_i, fwd_q;

    chip_model chip (.*);

    string scenario;
    real   fref_hz = 3e8;
    real   period_ps;
    bit    ref_on = 1'b1;
    int    failures = 0;
    real   reset_release_ps = 0.0;

    // A ring left free drifts through half a period between the SAR's decisions; locked, it keeps within a few ps.
    localparam real CAL_LOCKED_PS = 10.0;

    // the DAC gain at which the ring bench reads band_overlap
    localparam int RING_BENCH_GAIN = 1;

    task automatic check(input bit ok, input string message);
        if (!ok) begin
            failures++;
            $display("check failed: %s", message);
        end
    endtask

    // references, I leading Q by a quarter period
    initial begin
        #1;
        period_ps = 1e12 / fref_hz;
        forever begin
            if (ref_on) begin
                ref_i = 1'b1;
                #(period_ps / 4.0) ref_q = 1'b1;
                #(period_ps / 4.0) ref_i = 1'b0;
                #(period_ps / 4.0) ref_q = 1'b0;
                #(period_ps / 4.0);
            end else begin
                #(period_ps);
            end
        end
    end

    // register port, on ck_ref
    task automatic write_register(input logic [3:0] address, input logic [7:0] value);
        @(negedge chip.ck_ref);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = value;
        @(negedge chip.ck_ref);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] value);
        @(negedge chip.ck_ref);
        reg_addr = address;
        #1 value = reg_rdata;
    endtask

    // forwarded clocks: order I rise, Q rise, I fall, Q fall, whole pulses, no edge while parked
    int  order_errors = 0;
    int  runts = 0;
    int  parked_edges = 0;
    int  forwarded_edges = 0;
    int  expected = 0;
    real i_rise_ps = -1.0, i_fall_ps = -1.0, q_rise_ps = -1.0, q_fall_ps = -1.0, park_ps = 0.0;
    real fwd_rise_ps = 0.0, fwd_period_low = 1e9, fwd_period_high = 0.0;
    bit  measure_forwarded = 1'b0;

    always @(posedge chip.div_i) i_rise_ps = $realtime;
    always @(negedge chip.div_i) i_fall_ps = $realtime;
    always @(posedge chip.div_q) q_rise_ps = $realtime;
    always @(negedge chip.div_q) q_fall_ps = $realtime;
    always @(chip.park) park_ps = $realtime;

    task automatic forwarded_edge(input int kind, input bit whole);
        if (reset_release_ps == 0.0) return;
        forwarded_edges++;
        if (kind != expected) order_errors++;
        expected = (kind + 1) % 4;
        if (!whole) runts++;
        if (chip.park && $realtime - park_ps > 3.0 * period_ps + 20000.0) parked_edges++;
        if ($test$plusargs("trace") && (kind != expected || !whole || chip.park))
            $display("%.4f us: forwarded edge %0d, whole %0d, park %0d", $realtime * 1e-6, kind, whole, chip.park);
    endtask

    always @(posedge fwd_i) begin
        forwarded_edge(0, i_rise_ps == $realtime);
        if (measure_forwarded && fwd_rise_ps > 0.0) begin
            if ($realtime - fwd_rise_ps < fwd_period_low) fwd_period_low = $realtime - fwd_rise_ps;
            if ($realtime - fwd_rise_ps > fwd_period_high) fwd_period_high = $realtime - fwd_rise_ps;
        end
        fwd_rise_ps = $realtime;
    end
    always @(posedge fwd_q) forwarded_edge(1, q_rise_ps == $realtime);
    always @(negedge fwd_i) forwarded_edge(2, i_fall_ps == $realtime);
    always @(negedge fwd_q) forwarded_edge(3, q_fall_ps == $realtime);

    // Lock holds only with 16 ring cycles a reference cycle and p0 rising at the injection, never during a
    // search, and with the copy of the divider count chosen when qualification began, which must stay two
    // ring cycles or more from where ck_ref captures. The logic sees a slip through two synchroniser flops,
    // so lock may stay up for three cycles after the cycle that went wrong.
    int  lock_errors = 0;
    real last_phase = 0.0;
    real now_phase;
    int  ring_cycles;
    bit [3:0] wrong_history = '0;
    logic [1:0] select_seen;
    logic [3:0] copy_distance;
    logic lock_last = 1'b0;

    always @(posedge chip.ck_ref) begin
        now_phase = chip.ring.phase + chip.ring.rate * ($realtime - chip.ring.phase_ps);
        ring_cycles = int'($floor(now_phase) - $floor(last_phase));
        last_phase = now_phase;
        wrong_history = {wrong_history[2:0], lock === 1'b1 && (ring_cycles != 16 || !chip.ring.rising)};
        if (lock === 1'b1 && chip.logic_top.state != chip.logic_top.LOOP) lock_errors++;
        if (lock === 1'b1 && wrong_history[3]) lock_errors++;
        if (lock === 1'b1 && lock_last === 1'b1 && chip.logic_top.lock_select != select_seen) lock_errors++;
        copy_distance = 4'({chip.logic_top.lock_select, 2'b00} - chip.logic_top.now_position);
        if (lock === 1'b1 && (copy_distance < 4'd2 || copy_distance > 4'd14)) lock_errors++;
        if ($test$plusargs("trace") && lock === 1'b1 && (copy_distance < 4'd2 || copy_distance > 4'd14
                                                         || wrong_history[3]))
            $display("%.4f us: locked with copy %0d at %0d ring cycles from I, wrong %b", $realtime * 1e-6,
                     chip.logic_top.lock_select, chip.logic_top.now_position, wrong_history);
        select_seen = chip.logic_top.lock_select;
        if ($test$plusargs("trace") && lock === 1'b1 && (ring_cycles != 16 || !chip.ring.rising))
            $display("%.4f us: locked with %0d ring cycles, rising %0d", $realtime * 1e-6, ring_cycles,
                     chip.ring.rising);
    end

    // lock rises and falls
    real lock_rise_ps = -1.0;
    int  lock_falls = 0;
    always @(posedge lock) if (lock_rise_ps < 0.0) lock_rise_ps = $realtime;
    always @(lock) begin
        if (lock_last === 1'b1 && lock !== 1'b1) lock_falls++;
        lock_last = lock;
    end

    // searches started after the first
    int searches = 0;
    always @(posedge chip.park) searches++;

    // calibration attempts, and the ring while the SAR and its check read the sampler
    int attempts = 0;
    always @(posedge chip.cal) attempts++;
    int  held_decisions = 0;
    real cal_offset_ps = 0.0;
    always @(negedge chip.inj) if (chip.logic_top.state == chip.logic_top.CALIBRATE
                                   || chip.logic_top.state == chip.logic_top.CAL_CHECK) begin
        #1;
        if (chip.ring_en !== 1'b1) held_decisions++;
        else if ((chip.offset_ps < 0.0 ? -chip.offset_ps : chip.offset_ps) > cal_offset_ps)
            cal_offset_ps = chip.offset_ps < 0.0 ? -chip.offset_ps : chip.offset_ps;
    end

    // hand-overs
    int bands_up = 0, bands_down = 0;
    int wrong_hand_overs = 0;
    logic [4:0] band_seen;
    always @(chip.band) begin
        if (chip.logic_top.state == chip.logic_top.LOOP && chip.logic_top.loop_ring_en) begin
            if (chip.band == band_seen + 5'd1) bands_up++;
            else if (chip.band == band_seen - 5'd1) bands_down++;
            if ((chip.band == band_seen + 5'd1 || chip.band == band_seen - 5'd1)
                && (chip.dac.frequency(chip.band, 256, 0) > chip.dac.frequency(band_seen, 256, 0))
                   != (chip.band > band_seen))
                wrong_hand_overs++;
        end
        band_seen = chip.band;
    end

    // Each hand-over in the loop while watched: its bands and lock, the model's frequency either side, the
    // tracker's level either side of its shift, and the ring's offsets at the 32 injections before and the 96
    // after it for the bench's kick. A window that lock falling, the injection turning off or the next
    // hand-over cuts short ends without its line "whole".
    localparam int KICK_BEFORE = 32;
    localparam int KICK_AFTER = 96;
    localparam int HAND_OVERS_MOST = 64;
    bit  watch_hand_overs = 1'b0;
    int  hand_overs = 0;
    int  coarse_up = 0, coarse_down = 0;
    int  within_up = 0, within_down = 0;
    int  hand_over_misses = 0;
    real hand_over_ps [HAND_OVERS_MOST];
    real lock_fall_ps [HAND_OVERS_MOST];
    int  lock_fall_count = 0;
    real recent_offsets [KICK_BEFORE];
    int  injections_seen = 0;
    int  kick_left = 0;
    bit  lock_at_hand_over = 1'b0;
    real freq_before_hz;
    logic [4:0] watched_band;

    always @(negedge lock) if (watch_hand_overs && lock_fall_count < HAND_OVERS_MOST) begin
        lock_fall_ps[lock_fall_count] = $realtime;
        lock_fall_count++;
    end

    always @(negedge chip.inj) if (watch_hand_overs) begin
        #1;
        if (!chip.inj_en || (lock_at_hand_over && lock !== 1'b1)) kick_left = 0;
        if (kick_left > 0) begin
            $display("kick %0d after %.4f", hand_overs, chip.offset_ps);
            kick_left--;
            if (kick_left == 0) $display("kick %0d whole", hand_overs);
        end
        if (chip.inj_en) begin
            recent_offsets[injections_seen % KICK_BEFORE] = chip.offset_ps;
            injections_seen++;
        end
    end

    always @(chip.band) begin
        if (watch_hand_overs && chip.logic_top.state == chip.logic_top.LOOP && chip.logic_top.loop_ring_en) begin
            hand_overs++;
            if (hand_overs <= HAND_OVERS_MOST) hand_over_ps[hand_overs - 1] = $realtime;
            if (chip.band != watched_band + 5'd1 && chip.band != watched_band - 5'd1) hand_over_misses++;
            if (chip.band[4:3] != watched_band[4:3] && lock === 1'b1) begin
                if (chip.band > watched_band) coarse_up++;
                else coarse_down++;
            end
            if (chip.band[4:3] == watched_band[4:3] && lock === 1'b1) begin
                if (chip.band > watched_band) within_up++;
                else within_down++;
            end
            #1;
            $display("handover %0d band %0d to %0d at %.4f us, lock %0d, f %.6f to %.6f GHz", hand_overs,
                     watched_band, chip.band, $realtime * 1e-6, lock === 1'b1, freq_before_hz * 1e-9,
                     chip.dac.frequency(chip.band, chip.code, chip.gain) * 1e-9);
            for (int back = (injections_seen < KICK_BEFORE ? injections_seen : KICK_BEFORE); back > 0; back--)
                $display("kick %0d before %.4f", hand_overs, recent_offsets[(injections_seen - back) % KICK_BEFORE]);
            kick_left = KICK_AFTER;
            lock_at_hand_over = lock === 1'b1;
        end
        watched_band = chip.band;
    end

    always @(chip.freq_hz) if (chip.band == watched_band) freq_before_hz = chip.freq_hz;

    // The tracker's level at a hand-over moves by the shift and by this edge's decisions only, which keeps its
    // fraction, and lands inside the rails of its new band.
    real level_before, level_after, level_moved, shift_lsb, step_lsb, fraction_scale;
    bit  shift_up_band;
    always @(posedge chip.ck_ref) if (watch_hand_overs && (chip.logic_top.loop.hand_up || chip.logic_top.loop.hand_down))
    begin
        fraction_scale = 2.0 ** chip.logic_top.FRAC;
        shift_up_band = chip.logic_top.loop.hand_up;
        level_before = $itor(chip.logic_top.loop.integrator.level) / fraction_scale;
        shift_lsb = $itor(shift_up_band ? chip.logic_top.loop.step_up : chip.logic_top.loop.step_down);
        step_lsb = $itor(chip.logic_top.loop.integrator.step) / fraction_scale;
        #1;
        level_after = $itor(chip.logic_top.loop.integrator.level) / fraction_scale;
        level_moved = level_after - level_before + (shift_up_band ? shift_lsb : -shift_lsb);
        $display("handover %0d level %.4f to %.4f LSB, shift %0.f, decisions %.4f LSB", hand_overs + 1,
                 level_before, level_after, shift_lsb, level_moved);
        check(level_moved <= 2.0 * step_lsb && level_moved >= -2.0 * step_lsb,
              $sformatf("hand-over %0d: level moved %.4f LSB besides its shift of %.0f, the fraction not kept",
                        hand_overs + 1, level_moved, shift_lsb));
        check(level_after >= $itor(chip.logic_top.loop.RAIL_LOW) + 1.0
              && level_after < $itor(chip.logic_top.loop.RAIL_HIGH),
              $sformatf("hand-over %0d: level lands at %.4f LSB, on a rail", hand_overs + 1, level_after));
    end

    // sequencer trace with +trace
    always @(chip.logic_top.state) if ($test$plusargs("trace"))
        $display("%.3f us: state %0d band %0d code %0d gain %0d sum %0d target %0d otrim %0d step_down %0d slip %0d",
                 $realtime * 1e-6, chip.logic_top.state, chip.band, chip.code, chip.gain,
                 chip.logic_top.measure_sum, chip.logic_top.target, chip.otrim, chip.logic_top.step_down,
                 chip.logic_top.slip_step);
    always @(posedge chip.logic_top.measured) if ($test$plusargs("trace"))
        $display("%.3f us:   measured band %0d code %0d gain %0d: %0d against %0d (f %.4g GHz)", $realtime * 1e-6,
                 chip.band, chip.code, chip.gain, chip.logic_top.measure_sum, chip.logic_top.target,
                 chip.freq_hz * 1e-9);

    // worst offset of the ring's crossing from the injection while watched
    bit  watch_offset = 1'b0;
    real worst_offset_ps = 0.0;
    always @(negedge chip.inj) if (watch_offset && chip.inj_en) begin
        #1;
        if ($test$plusargs("trace") && (chip.offset_ps > 4.0 || chip.offset_ps < -4.0))
            $display("%.4f us: offset %.2f ps, band %0d code %0d", $realtime * 1e-6, chip.offset_ps, chip.band,
                     chip.code);
        if ((chip.offset_ps < 0.0 ? -chip.offset_ps : chip.offset_ps) > worst_offset_ps)
            worst_offset_ps = chip.offset_ps < 0.0 ? -chip.offset_ps : chip.offset_ps;
    end

    task automatic run_for(input real microseconds);
        #(microseconds * 1e6);
    endtask

    // With +lock_band and +lock_code, 16 f_ref at that band and code, gain 1, at the present temperature; the
    // band, or -1 without them
    function automatic int place();
        int band_index, code_value;
        if (!$value$plusargs("lock_band=%d", band_index) || !$value$plusargs("lock_code=%d", code_value)) return -1;
        chip.dac.band_low_hz = chip.dac.band_low_hz * 16.0 * fref_hz / chip.dac.frequency(band_index, code_value, 1);
        return band_index;
    endfunction

    // temperature in 0.5 C steps every 0.18 us, 0.24 %/us of drift
    task automatic ramp_to(input real target_c);
        while (chip.dac.temperature_c < target_c - 0.25 || chip.dac.temperature_c > target_c + 0.25)
            #(0.18e6) chip.dac.temperature_c = chip.dac.temperature_c + (target_c > chip.dac.temperature_c ? 0.5 : -0.5);
    endtask

    // Reset starts from an unknown pin, so its fall is an event for every flop.
    task automatic start(input real phase);
        chip.ring.start_phase = phase;
        chip.ring.phase = phase;
        rst_n = 1'b0;
        #(2.0 * period_ps) rst_n = 1'b1;
        reset_release_ps = $realtime;
        lock_rise_ps = -1.0;
    endtask

    task automatic wait_lock(input real limit_us, output bit locked);
        real begun;
        begun = $realtime;
        while (lock !== 1'b1 && $realtime - begun < limit_us * 1e6) #(period_ps);
        locked = lock === 1'b1;
    endtask

    function automatic real since_release_us();
        return (lock_rise_ps - reset_release_ps) * 1e-6;
    endfunction

    task automatic common_checks();
        check(order_errors == 0, $sformatf("%0d forwarded edges out of order", order_errors));
        check(runts == 0, $sformatf("%0d forwarded pulses not whole", runts));
        check(parked_edges == 0, $sformatf("%0d forwarded edges while parked", parked_edges));
        check(lock_errors == 0, $sformatf("%0d cycles locked without 16 ring cycles or with pol wrong",
                                          lock_errors));
    endtask

    // scenarios
    initial begin : scenarios
        real    phase, offset_ps, residual_ps, later_ps;
        int     skip;
        bit     locked;
        logic [7:0] value, value_high;
        logic [4:0] band_before;
        logic [8:0] written;
        int         frozen_misses;
        bit [15:0]  visited;
        logic [3:0] wanted;
        int     falls_before, searches_before;
        real    lost_ps;
        real    scale;
        int     steps;
        real    overlap_pct, start_c;
        bit     within_coarse;
        int     lock_band, boundary;

        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "logic_tb: no +scenario");
        void'($value$plusargs("fref=%f", fref_hz));
        if (!$value$plusargs("phase=%f", phase)) phase = -0.25;
        if (!$value$plusargs("skip=%d", skip)) skip = 0;
        if (!$value$plusargs("offset_ps=%f", offset_ps)) offset_ps = 0.0;
        void'($value$plusargs("jitter_ps=%f", chip.divider.jitter_ps));
        void'($value$plusargs("delay_ps=%f", chip.divider.delay_ps));
        chip.divider.skip = skip;
        chip.divider.seed = 7 + skip;
        chip.sampler.input_offset_ps = offset_ps;
        if ($value$plusargs("lsb_scale=%f", scale))
            for (int index = 0; index < 4; index++) chip.dac.lsb_share[index] = chip.dac.lsb_share[index] * scale;
        void'($value$plusargs("band_ratio=%f", chip.dac.band_ratio));
        void'($value$plusargs("band_low_hz=%f", chip.dac.band_low_hz));
        void'($value$plusargs("coarse_step=%f", chip.dac.coarse_step));
        void'($value$plusargs("beta=%f", chip.ring.beta));
        // The transistor ring's correction stops growing about 0.09 to 0.13 cycles off its lock point (the model
        // bench's fits), well inside the quarter cycle.
        if (!$value$plusargs("span=%f", chip.ring.span)) chip.ring.span = 0.11;
        void'($value$plusargs("metastable_ps=%f", chip.metastable_ps));
        #2;

        // cold start: lock within 10 us, then held for 3 us
        if (scenario == "cold") begin
            start(phase);
            wait_lock(15.0, locked);
            check(locked, "no lock within 15 us");
            check(!locked || since_release_us() <= 10.0,
                  $sformatf("lock after %.3f us", since_release_us()));
            run_for(3.0);
            check(lock === 1'b1 && lock_falls == 0, $sformatf("lock fell %0d times", lock_falls));
            common_checks();
            $display("lock_us %.3f at %.0f MHz, phase %.4f, band %0d code %0d gain %0d otrim %0d",
                     locked ? since_release_us() : -1.0, fref_hz * 1e-6, phase, chip.band, chip.code,
                     chip.gain, chip.otrim);
            read_register(4'd14, value);
            read_register(4'd15, value_high);
            $display("track_step %0d reach %0d tracking %0d", value_high, value, chip.logic_top.loop_tracking);

        // lock at a divider position, a restart parks and releases the forwarded clocks at that phase
        end else if (scenario == "position") begin
            start(phase);
            wait_lock(15.0, locked);
            check(locked, "no lock within 15 us");
            run_for(2.0);
            check(lock === 1'b1 && lock_falls == 0, $sformatf("lock fell %0d times", lock_falls));
            searches_before = searches;
            write_register(4'd0, 8'b0000_0111);
            run_for(0.2);
            check(chip.park, "a restart did not park");
            wait_lock(15.0, locked);
            check(locked, "no lock after the restart");
            run_for(1.0);
            check(!chip.park, "still parked after the restart");
            common_checks();
            $display("position: skip %0d, lock select %0d, at %0d ring cycles from I, %0d forwarded edges",
                     skip, chip.logic_top.lock_select, chip.logic_top.now_position, forwarded_edges);

        // Lock at all 16 divider positions: the divider swallows one p0 edge at a time, lock falls and
        // qualifies again with the copy chosen for the new position.
        end else if (scenario == "positions") begin
            start(phase);
            wait_lock(15.0, locked);
            check(locked, "no lock within 15 us");
            run_for(0.5);
            visited = '0;
            for (int slip = 0; slip < 16; slip++) begin
                visited[chip.logic_top.now_position] = 1'b1;
                $display("positions: at %0d ring cycles from I, copy %0d", chip.logic_top.now_position,
                         chip.logic_top.lock_select);
                falls_before = lock_falls;
                chip.divider.skip = chip.divider.skip + 1;
                lost_ps = $realtime;
                while (lock_falls == falls_before && $realtime - lost_ps < 2e6) #(period_ps);
                wait_lock(5.0, locked);
                check(locked, $sformatf("no lock after slip %0d", slip + 1));
                run_for(0.3);
            end
            check(&visited, $sformatf("positions %b visited", visited));
            common_checks();

        // Park and release at every divider position. Before each restart the divider swallows single ring
        // edges, a quarter microsecond apart so the frequency check lets them pass, until ck_ref captures at
        // the nearest position not parked from yet.
        end else if (scenario == "parking") begin
            start(phase);
            wait_lock(15.0, locked);
            check(locked, "no lock within 15 us");
            visited = '0;
            for (int restart = 0; restart < 16; restart++) begin
                wanted = chip.logic_top.now_position;
                while (visited[wanted]) wanted = 4'(wanted - 4'd1);
                for (int swallow = 0; swallow < 16 && chip.logic_top.now_position != wanted; swallow++) begin
                    chip.divider.skip = chip.divider.skip + 1;
                    run_for(0.25);
                end
                wait_lock(3.0, locked);
                check(locked && chip.logic_top.now_position == wanted,
                      $sformatf("no lock at position %0d", wanted));
                visited[chip.logic_top.now_position] = 1'b1;
                $display("parking: restart at %0d ring cycles from I", chip.logic_top.now_position);
                write_register(4'd0, 8'b0000_0111);
                run_for(0.2);
                check(chip.park, "a restart did not park");
                wait_lock(15.0, locked);
                check(locked, "no lock after a restart");
            end
            check(&visited, $sformatf("restarts at positions %b", visited));
            common_checks();

        // The divider's delay swept over a ring period in 5 ps steps, 10^4 cycles in all, with 8 ps of jitter
        // and the metastable model of the first synchroniser flops: no lock loss.
        end else if (scenario == "sweep") begin
            start(phase);
            wait_lock(15.0, locked);
            check(locked, "no lock within 15 us");
            falls_before = lock_falls;
            chip.metastable_events = 0;
            steps = int'($ceil(period_ps / 16.0 / 5.0));
            for (int step = 0; step < steps; step++) begin
                chip.divider.delay_ps = chip.divider.delay_ps + 5.0;
                #($ceil(10000.0 / steps) * period_ps);
            end
            check(lock === 1'b1 && lock_falls == falls_before,
                  $sformatf("lock fell %0d times in the sweep", lock_falls - falls_before));
            check(chip.metastable_events > 0, "no sampled bit was metastable");
            $display("sweep: %0d lock falls over %0d delays, %0d bits metastable, lock select %0d",
                     lock_falls - falls_before, steps, chip.metastable_events, chip.logic_top.lock_select);
            common_checks();

        // lock held for 10^4 cycles at a divider position, with jitter: no false slip
        end else if (scenario == "hold") begin
            start(phase);
            wait_lock(15.0, locked);
            check(locked, "no lock within 15 us");
            falls_before = lock_falls;
            #(10000.0 * period_ps);
            check(lock === 1'b1 && lock_falls == falls_before,
                  $sformatf("lock fell %0d times in 10^4 cycles", lock_falls - falls_before));
            $display("hold: skip %0d, %0d lock falls in 10^4 cycles, lock select %0d at %0d ring cycles from I, %0d bits metastable",
                     skip, lock_falls - falls_before, chip.logic_top.lock_select, chip.logic_top.now_position,
                     chip.metastable_events);
            common_checks();

        // a 2 us reference loss: lock falls within 1 us, band and code stay, forwarded within 1 %
        end else if (scenario == "loss") begin
            start(phase);
            wait_lock(15.0, locked);
            check(locked, "no lock before the loss");
            run_for(1.0);
            band_before = chip.band;
            searches_before = searches;
            falls_before = lock_falls;
            lost_ps = $realtime;
            ref_on = 1'b0;
            fwd_rise_ps = 0.0;
            measure_forwarded = 1'b1;
            while (lock === 1'b1 && $realtime - lost_ps < 2e6) #100;
            check(lock !== 1'b1 && $realtime - lost_ps <= 1e6,
                  $sformatf("lock still high %.3f us after the loss", ($realtime - lost_ps) * 1e-6));
            $display("loss: lock fell %.3f us after the reference stopped", ($realtime - lost_ps) * 1e-6);
            #(lost_ps + 2e6 - $realtime);
            measure_forwarded = 1'b0;
            check(fwd_period_low > 0.99 * period_ps && fwd_period_high < 1.01 * period_ps,
                  $sformatf("forwarded period %.1f to %.1f ps against %.1f", fwd_period_low,
                            fwd_period_high, period_ps));
            $display("loss: forwarded period %.1f to %.1f ps during the loss, reference %.1f ps",
                     fwd_period_low, fwd_period_high, period_ps);
            ref_on = 1'b1;
            lost_ps = $realtime;
            wait_lock(10.0, locked);
            check(locked, "no lock after the reference returned");
            check(chip.band == band_before, $sformatf("band %0d after the loss, %0d before", chip.band,
                                                      band_before));
            check(searches == searches_before, "the returning reference started a search");
            $display("loss: lock back %.3f us after the reference returned", ($realtime - lost_ps) * 1e-6);
            common_checks();

        // From +start_c to the other end of -40 to 125 C and back, 60 us each way, 0.24 %/us of drift: two
        // hand-overs each way, no lock loss
        end else if (scenario == "ramp") begin
            if (!$value$plusargs("start_c=%f", start_c)) start_c = -40.0;
            chip.dac.temperature_c = start_c;
            void'(place());
            start(phase);
            wait_lock(15.0, locked);
            check(locked, $sformatf("no lock at %.0f C", start_c));
            searches_before = searches;
            falls_before = lock_falls;
            bands_up = 0;
            bands_down = 0;
            watch_offset = 1'b1;
            run_for(2.0);
            $display("ramp: worst offset %.2f ps over 2 us at %.0f C, shifts %0d up and %0d down", worst_offset_ps,
                     start_c, chip.logic_top.step_up, chip.logic_top.step_down);
            worst_offset_ps = 0.0;
            watch_hand_overs = 1'b1;
            ramp_to(start_c < 0.0 ? 125.0 : -40.0);
            ramp_to(start_c);
            run_for(2.0);
            watch_offset = 1'b0;
            watch_hand_overs = 1'b0;
            check(worst_offset_ps <= 5.0, $sformatf("offset reached %.2f ps", worst_offset_ps));
            check(bands_up >= 2 && bands_down >= 2,
                  $sformatf("%0d hand-overs up and %0d down", bands_up, bands_down));
            check(lock_falls == falls_before, $sformatf("lock fell %0d times", lock_falls - falls_before));
            check(searches == searches_before, "a search restarted");
            $display("ramp: %0d hand-overs up, %0d down, %0d lock falls, worst offset %.2f ps, band %0d code %0d",
                     bands_up, bands_down, lock_falls - falls_before, worst_offset_ps, chip.band, chip.code);
            common_checks();

        // A 3 % step of every band is beyond the locking range: the count error restarts the search once,
        // which locks again.
        end else if (scenario == "jump") begin
            start(phase);
            wait_lock(15.0, locked);
            check(locked, "no lock before the step");
            run_for(1.0);
            searches_before = searches;
            lost_ps = $realtime;
            chip.dac.band_low_hz = chip.dac.band_low_hz * 1.03;
            while (searches == searches_before && $realtime - lost_ps < 5e6) #(period_ps);
            check(searches == searches_before + 1, "the step did not restart the search");
            $display("jump: search restarted %.3f us after the step", ($realtime - lost_ps) * 1e-6);
            wait_lock(15.0, locked);
            check(locked, "no lock after the restarted search");
            run_for(2.0);
            check(searches == searches_before + 1, $sformatf("%0d searches after the step",
                                                             searches - searches_before));
            check(lock === 1'b1, "lock not held after the restarted search");
            $display("jump: lock %.3f us after the step, band %0d code %0d", ($realtime - lost_ps) * 1e-6 - 2.0,
                     chip.band, chip.code);
            common_checks();

        // Band 16 below band 15, as the ring bench read at ss, 125 C (the crossing that was ss_hot), with the
        // search landing in band 16 at 300 MHz and -40 C: the search holds the hand-over down, and a ring warming
        // to 125 C, which runs faster, takes the code to its low rail and searches again rather than jump into
        // band 15.
        end else if (scenario == "order") begin
            chip.dac.temperature_c = -40.0;
            start(phase);
            wait_lock(15.0, locked);
            check(locked, "no lock within 15 us");
            read_register(4'd7, value);
            check(chip.band == 5'd16 && value[7:6] == 2'b10,
                  $sformatf("band %0d with status %b, not band 16 with the hand-over down held", chip.band, value));
            check(chip.logic_top.step_down == 0 && chip.logic_top.step_up != 0,
                  $sformatf("hand-over shifts %0d up and %0d down", chip.logic_top.step_up,
                            chip.logic_top.step_down));
            $display("order: band %0d code %0d gain %0d, status %b, shifts %0d up and %0d down", chip.band,
                     chip.code, chip.gain, value, chip.logic_top.step_up, chip.logic_top.step_down);
            searches_before = searches;
            ramp_to(125.0);
            wait_lock(15.0, locked);
            check(locked, "no lock after warming");
            check(wrong_hand_overs == 0, $sformatf("%0d hand-overs into a band on the wrong side",
                                                   wrong_hand_overs));
            check(searches > searches_before, "warming past the low rail did not search again");
            $display("order: after warming to %.1f C band %0d code %0d, %0d searches, %0d hand-overs down",
                     chip.dac.temperature_c, chip.band, chip.code, searches - searches_before, bands_down);
            common_checks();

        // The ramp across a coarse step while locked, both ways. The step between the last band of a coarse
        // step and the first of the next leaves them +coarse_overlap_pct of overlap at the ring bench's gain,
        // and 16 f_ref sits at +lock_band and +lock_code at the starting temperature. Every hand-over must keep
        // lock with the band moving by one and the level keeping its fraction inside the new band's rails. With
        // +within the ramp has to make its locked hand-overs within a coarse step instead, both ways, as it does
        // when the search's pair straddles the coarse step and the ramp leads away from it.
        end else if (scenario == "coarse") begin
            if (!$value$plusargs("coarse_overlap_pct=%f", overlap_pct)) $fatal(1, "logic_tb: no +coarse_overlap_pct");
            if (!$value$plusargs("start_c=%f", start_c)) start_c = -40.0;
            within_coarse = $test$plusargs("within");
            chip.dac.coarse_step = chip.dac.coarse_step_for(overlap_pct / 100.0, RING_BENCH_GAIN);
            chip.dac.temperature_c = start_c;
            lock_band = place();
            if (lock_band < 0) $fatal(1, "logic_tb: coarse needs +lock_band and +lock_code");
            boundary = (lock_band + 4) / 8 * 8;
            $display("coarse: bands %0d and %0d at gain %0d span %.1f to %.1f and %.1f to %.1f Hz", boundary - 1,
                     boundary, RING_BENCH_GAIN, chip.dac.frequency(boundary - 1, 0, RING_BENCH_GAIN),
                     chip.dac.frequency(boundary - 1, 511, RING_BENCH_GAIN),
                     chip.dac.frequency(boundary, 0, RING_BENCH_GAIN),
                     chip.dac.frequency(boundary, 511, RING_BENCH_GAIN));
            start(phase);
            wait_lock(15.0, locked);
            check(locked, $sformatf("no lock at %.0f C", start_c));
            $display("coarse: locked at %.0f C in band %0d code %0d gain %0d, shifts %0d up and %0d down", start_c,
                     chip.band, chip.code, chip.gain, chip.logic_top.step_up, chip.logic_top.step_down);
            searches_before = searches;
            falls_before = lock_falls;
            watch_hand_overs = 1'b1;
            ramp_to(start_c < 0.0 ? 125.0 : -40.0);
            ramp_to(start_c);
            run_for(2.0);
            watch_hand_overs = 1'b0;
            check(hand_overs <= HAND_OVERS_MOST, $sformatf("%0d hand-overs, more than the bench keeps", hand_overs));
            check(hand_over_misses == 0, $sformatf("%0d hand-overs moved the band by more than one",
                                                   hand_over_misses));
            if (within_coarse)
                check(within_up >= 1 && within_down >= 1,
                      $sformatf("%0d locked hand-overs up within a coarse step and %0d down", within_up, within_down));
            else
                check(coarse_up >= 1 && coarse_down >= 1,
                      $sformatf("%0d locked hand-overs up across a coarse step and %0d down", coarse_up,
                                coarse_down));
            for (int index = 0; index < hand_overs && index < HAND_OVERS_MOST; index++)
                for (int fall = 0; fall < lock_fall_count; fall++)
                    check(lock_fall_ps[fall] < hand_over_ps[index] || lock_fall_ps[fall] > hand_over_ps[index] + 2e6,
                          $sformatf("lock fell %.3f us after hand-over %0d", (lock_fall_ps[fall] - hand_over_ps[index]) * 1e-6,
                                    index + 1));
            check(lock_falls == falls_before, $sformatf("lock fell %0d times", lock_falls - falls_before));
            check(searches == searches_before, $sformatf("%0d searches in the ramp", searches - searches_before));
            $display("coarse: %0d hand-overs, %0d up and %0d down across the coarse step, %0d up and %0d down within one, %0d lock falls, %0d searches, band %0d code %0d",
                     hand_overs, coarse_up, coarse_down, within_up, within_down, lock_falls - falls_before,
                     searches - searches_before, chip.band, chip.code);
            common_checks();

        // overrides through the registers, with the tracking frozen
        end else if (scenario == "registers") begin
            start(phase);
            wait_lock(15.0, locked);
            check(locked, "no lock before the overrides");
            read_register(4'd2, value);
            check(value == {3'd0, chip.band}, "band read-back");
            write_register(4'd0, 8'b0000_1101);
            repeat (2) @(posedge chip.ck_ref);
            read_register(4'd3, value);
            read_register(4'd4, value_high);
            check({value_high[0], value} == chip.code || {value_high[0], value} + 9'd1 == chip.code
                  || {value_high[0], value} == chip.code + 9'd1, "code read-back");
            written = chip.code - 9'd3;
            write_register(4'd1, 8'b0000_0111);
            write_register(4'd2, {3'd0, chip.band});
            write_register(4'd3, written[7:0]);
            write_register(4'd4, {5'd0, chip.gain, written[8]});
            repeat (4) @(posedge chip.ck_ref);
            #1;
            check(chip.code == written || chip.code == written + 9'd1,
                  $sformatf("code %0d after writing %0d", chip.code, written));
            frozen_misses = 0;
            repeat (200) begin
                @(posedge chip.ck_ref);
                #1;
                if (chip.code != written && chip.code != written + 9'd1) frozen_misses++;
            end
            check(frozen_misses == 0, $sformatf("code left %0d in %0d of 200 frozen cycles", written,
                                                frozen_misses));
            write_register(4'd5, 8'd40);
            repeat (4) @(posedge chip.ck_ref);
            #1;
            check(chip.trim == 7'd40 || chip.trim == 7'd39 || chip.trim == 7'd41,
                  $sformatf("trim %0d after writing 40", chip.trim));
            write_register(4'd6, 8'd17);
            repeat (2) @(posedge chip.ck_ref);
            check(chip.otrim == 6'd17, $sformatf("otrim %0d after writing 17", chip.otrim));
            read_register(4'd7, value);
            check(value[0] == lock && value[2] == 1'b1 && value[5] == 1'b0,
                  $sformatf("status %b", value));
            read_register(4'd8, value_high);
            check(value_high[7] == 1'b0, $sformatf("state %b reads parked", value_high));
            write_register(4'd0, 8'b0000_0101);
            write_register(4'd1, 8'b0000_0000);
            run_for(3.0);
            check(lock === 1'b1, "no lock after the overrides were released");
            $display("registers: band %0d code %0d trim %0d otrim %0d status %b", chip.band, chip.code,
                     chip.trim, chip.otrim, value);
            common_checks();

        // no band reaches 16 f_ref, all too slow or all too fast: status says so, never locks, stays parked,
        // retries
        end else if (scenario == "unreachable") begin
            if (!$value$plusargs("band_low_hz=%f", chip.dac.band_low_hz)) chip.dac.band_low_hz = 0.9e9;
            start(phase);
            run_for(30.0);
            read_register(4'd7, value);
            check(value[1] == 1'b1, $sformatf("status %b does not show the failed search", value));
            check(lock_rise_ps < 0.0, "lock rose");
            check(forwarded_edges == 0, $sformatf("%0d forwarded edges", forwarded_edges));
            read_register(4'd11, value_high);
            check(value_high >= 8'd2, $sformatf("%0d retries in 30 us", value_high));
            $display("unreachable: status %b, %0d retries, band %0d code %0d", value, value_high, chip.band,
                     chip.code);
            common_checks();

        // the sampler's offset calibration, one offset a run
        end else if (scenario == "calibration") begin
            start(phase);
            while (!chip.logic_top.cal_done && $realtime - reset_release_ps < 10e6) #(period_ps);
            check(chip.logic_top.cal_done, "calibration did not finish");
            residual_ps = offset_ps + chip.sampler.otrim_step_ps * (31.5 - chip.otrim);
            check(residual_ps > -chip.sampler.otrim_step_ps && residual_ps <= chip.sampler.otrim_step_ps,
                  $sformatf("residual %.3f ps with otrim %0d", residual_ps, chip.otrim));
            read_register(4'd7, value);
            read_register(4'd11, value_high);
            check(value[5] == 1'b0 && value_high[7:6] == 2'd0 && attempts == 1,
                  $sformatf("status %b, %0d calibration retries, %0d attempts", value, value_high[7:6], attempts));
            check(held_decisions == 0 && cal_offset_ps <= CAL_LOCKED_PS,
                  $sformatf("%0d injections with the ring held, ring %.2f ps off at worst", held_decisions,
                            cal_offset_ps));
            $display("calibration: offset %+.2f ps, otrim %0d, residual %+.3f ps, %.3f us, ring %.2f ps off",
                     offset_ps, chip.otrim, residual_ps, ($realtime - reset_release_ps) * 1e-6, cal_offset_ps);

        // An offset beyond the trim's reach: status shows it from the first check on, the calibration runs
        // four times in all and then keeps its rail, and the loop locks with the rest of the offset. With
        // +later_ps the offset comes into reach during the first wait, and the first retry clears the fault.
        end else if (scenario == "saturated") begin
            start(phase);
            while (chip.logic_top.state != chip.logic_top.CAL_WAIT && $realtime - reset_release_ps < 10e6)
                #(period_ps);
            read_register(4'd7, value);
            check(value[5] == 1'b1 && value[2] == 1'b0,
                  $sformatf("status %b while waiting to calibrate again", value));
            if ($value$plusargs("later_ps=%f", later_ps)) chip.sampler.input_offset_ps = later_ps;
            else later_ps = offset_ps;
            while (!chip.logic_top.cal_done && $realtime - reset_release_ps < 30e6) #(period_ps);
            check(chip.logic_top.cal_done, "calibration did not finish");
            residual_ps = later_ps + chip.sampler.otrim_step_ps * (31.5 - chip.otrim);
            read_register(4'd7, value);
            read_register(4'd11, value_high);
            if (later_ps == offset_ps) begin
                check(value[5] == 1'b1 && value[2] == 1'b1,
                      $sformatf("status %b after the calibration gave up", value));
                check(value_high[7:6] == 2'd3 && attempts == 4,
                      $sformatf("%0d calibration retries, %0d attempts", value_high[7:6], attempts));
                check(chip.otrim == (offset_ps > 0.0 ? 6'd63 : 6'd0), $sformatf("otrim %0d", chip.otrim));
            end else begin
                check(value[5] == 1'b0 && value[2] == 1'b1,
                      $sformatf("status %b after the offset came into reach", value));
                check(value_high[7:6] == 2'd1 && attempts == 2,
                      $sformatf("%0d calibration retries, %0d attempts", value_high[7:6], attempts));
                check(residual_ps > -chip.sampler.otrim_step_ps && residual_ps <= chip.sampler.otrim_step_ps,
                      $sformatf("residual %.3f ps with otrim %0d", residual_ps, chip.otrim));
            end
            $display("saturated: offset %+.2f ps then %+.2f, otrim %0d, residual %+.3f ps, %0d attempts, status %b, %s",
                     offset_ps, later_ps, chip.otrim, residual_ps, attempts, value,
                     $sformatf("calibrated at %.3f us", ($realtime - reset_release_ps) * 1e-6));
            wait_lock(15.0, locked);
            check(locked, "no lock within 15 us of the calibration");
            watch_offset = 1'b1;
            run_for(2.0);
            watch_offset = 1'b0;
            check(lock === 1'b1 && lock_falls == 0, $sformatf("lock fell %0d times", lock_falls));
            read_register(4'd7, value);
            check(value[5] == (later_ps == offset_ps), $sformatf("status %b in lock", value));
            $display("saturated: lock %.3f us after reset, status %b, ring offset %.2f ps at worst over 2 us",
                     since_release_us(), value, worst_offset_ps);
            common_checks();

        end else begin
            $fatal(1, "logic_tb: unknown scenario %s", scenario);
        end

        check(chip.rules.violations == 0, $sformatf("%0d assertions failed in the model",
                                                      chip.rules.violations));
        $display("result %s %s failures %0d", scenario, failures == 0 ? "pass" : "FAIL", failures);
        $finish;
    end

endmodule
