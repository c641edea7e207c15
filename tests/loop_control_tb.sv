// loop_control against a phase model of the ring, sampler and injection, self-checking
`timescale 1ps / 1ps

// 300 MHz reference, 4.8 GHz ring, slip_step 28 LSB = 1 % of f_out
module loop_control_tb #(
    parameter int PERIOD = 3334,
    parameter int STROBE_DELAY = 100,
    parameter real DAC_TAU = 300.0,
    parameter real PULL = 0.5,
    parameter int STARTS = 40
);

    localparam int STEP = 10;
    localparam real LSB_FRACTION = 0.01 / 28;
    localparam int PRESET_CODE = 296;
    localparam int SETTLE = 1;

    // reset release to inj_en, in ck_ref rising edges: 5 + settle to the first read, then 8 ramp cycles at most
    localparam int EDGES_MAX = 5 + SETTLE + 8;

    logic       ck_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec = 1'b0;
    logic       pol = 1'b0;
    logic [7:0] slip_step = 8'd28;
    logic [4:0] band;
    logic [8:0] code;
    logic       dither;
    logic [1:0] gain;
    logic [6:0] trim;
    logic       inj_en, ring_en, bias_en, div_rst_n;

    loop_control dut (
        .ck_ref(ck_ref),
        .rst_n(rst_n),
        .dec(dec),
        .pol(pol),
        .preset_band(5'd18),
        .preset_code(9'(PRESET_CODE)),
        .preset_frac(10'd0),
        .preset_gain(2'd1),
        .preset_trim(7'd64),
        .slip_step(slip_step),
        .settle_cycles(8'(SETTLE)),
        .acq_cycles(16'd6),
        .acq_shift(4'd8),
        .track_shift(4'd5),
        .servo(1'b0),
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
        .freeze(1'b0),
        .step_up(9'd0),
        .step_down(9'd0),
        .tracking(),
        .pol_right()
    );

    always #(PERIOD / 2) ck_ref = !ck_ref;

    // Ring model. theta is the pulse centre less p0's rising crossing, in ring periods, so the right basin
    // is |theta| < 1/4 and a faster ring makes theta grow.
    real theta = 0.0;
    real code_seen = PRESET_CODE;
    real lock_code = PRESET_CODE;
    real landing = 0.0;
    bit  landed = 1'b0;
    int  wrong_reads = 0;

    function automatic real wrap(input real value);
        return value - $floor(value + 0.5);
    endfunction

    always #STEP begin
        if (ring_en) begin
            code_seen = code_seen + (code + dither - code_seen) * STEP / DAC_TAU;
            theta = wrap(theta + (code_seen - lock_code) * LSB_FRACTION * STEP * 16.0 / PERIOD);
        end
    end

    // A strobe after each of I's edges reads pol and dec, then the pulse pulls the ring to the nearer of
    // its two lock points (theta 0 or 1/2) when injection is on.
    task automatic strobe();
        pol = theta > -0.25 && theta < 0.25;
        dec = theta > 0.0;
        if (inj_en && ring_en) begin
            if (!landed) begin
                landing = theta;
                landed = 1'b1;
            end
            if (!pol) wrong_reads++;
            theta = wrap(theta - PULL * $sin(4.0 * 3.14159265 * theta) / (4.0 * 3.14159265));
        end
    endtask

    always @(posedge ck_ref) #STROBE_DELAY strobe();
    always @(negedge ck_ref) #STROBE_DELAY strobe();

    int failures = 0;
    int unknown = 0;
    int bounded = 0;

    // no unknown output from the first reset on
    wire [27:0] outputs = {band, code, dither, gain, trim, inj_en, ring_en, bias_en, div_rst_n};

    always @(negedge ck_ref) if ($isunknown(outputs)) unknown++;

    // searches that ran into the ramp bound
    always @(posedge ck_ref) if (dut.found && !(dut.seek == dut.UP && dut.right)) bounded++;

    task automatic check(input bit ok, input string message);
        if (!ok) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // Reset, start the ring at a given phase, and count ck_ref rising edges from reset release to inj_en.
    task automatic start(input real phase, input real offset, output int edges);
        rst_n = 1'b0;
        @(negedge ck_ref);
        theta = phase;
        lock_code = PRESET_CODE - offset;
        code_seen = PRESET_CODE;
        landed = 1'b0;
        wrong_reads = 0;
        #(PERIOD / 4) rst_n = 1'b1;
        edges = 0;
        while (!inj_en && edges < 4 * EDGES_MAX) begin
            @(posedge ck_ref);
            edges++;
            #1;
        end
    endtask

    // Injection on for 16 cycles and then 8 more with the phase within the limit
    task automatic settled(input real limit, output bit ok);
        ok = 1'b1;
        for (int cycle = 0; cycle < 24; cycle++) begin
            @(posedge ck_ref);
            #(STROBE_DELAY + 1);
            if (!inj_en || (cycle >= 16 && !(theta < limit && theta > -limit))) ok = 1'b0;
        end
    endtask

    real offsets [3] = '{-8.0, 0.0, 8.0};

    initial begin
        int  edges, worst;
        real low, high;
        bit  ok;

        // every start phase at three preset errors (about ±0.29 % of f_out)
        foreach (offsets[index]) begin
            worst = 0;
            bounded = 0;
            low = 1.0;
            high = -1.0;
            for (int slot = 0; slot < STARTS; slot++) begin
                start(wrap(real'(slot) / STARTS), offsets[index], edges);
                check(edges <= EDGES_MAX, $sformatf("start %.3f offset %.0f: inj_en after %0d edges",
                                                    real'(slot) / STARTS, offsets[index], edges));
                @(posedge ck_ref);
                @(posedge ck_ref);
                check(landed && landing > -0.2 && landing < 0.2,
                      $sformatf("start %.3f offset %.0f: first injection at %.3f", real'(slot) / STARTS,
                                offsets[index], landing));
                settled(0.05, ok);
                check(ok && wrong_reads == 0, $sformatf("start %.3f offset %.0f: no lock, %0d wrong reads",
                                                        real'(slot) / STARTS, offsets[index], wrong_reads));
                if ($test$plusargs("cases"))
                    $display("start %.3f offset %+3.0f: inj_en after %0d edges, first injection %.3f",
                             real'(slot) / STARTS, offsets[index], edges, landing);
                if (edges > worst) worst = edges;
                if (landing < low) low = landing;
                if (landing > high) high = landing;
            end
            $display("offset %+3.0f LSB: inj_en %0d edges after reset release at most, landing %.3f to %.3f, %0d bound",
                     offsets[index], worst, low, high, bounded);
        end

        // A half-period hit while locked reads wrong twice, stops injection and searches again.
        start(0.4, 0.0, edges);
        settled(0.05, ok);
        check(ok, "hit: no lock before the hit");
        @(negedge ck_ref) theta = wrap(theta + 0.5);
        edges = 0;
        while (inj_en && edges < 6) begin
            @(posedge ck_ref);
            edges++;
            #1;
        end
        check(!inj_en, "hit: injection still on");
        $display("hit: injection off after %0d edges", edges);
        edges = 0;
        while (!inj_en && edges < 12) begin
            @(posedge ck_ref);
            edges++;
            #1;
        end
        check(inj_en, "hit: injection not back");
        $display("hit: injection back after %0d edges", edges);
        repeat (2) @(posedge ck_ref);
        settled(0.05, ok);
        check(ok, "hit: no lock after the search");

        // With no ramp the search still enables injection on its bound.
        slip_step = 8'd0;
        start(0.5, 0.0, edges);
        check(edges <= EDGES_MAX, $sformatf("bound: inj_en after %0d edges", edges));
        $display("bound: inj_en after %0d edges with slip_step 0", edges);

        check(unknown == 0, $sformatf("%0d unknown outputs", unknown));
        if (failures) $fatal(1, "%0d checks failed", failures);
        $display("PASS");
        $finish;
    end

endmodule
