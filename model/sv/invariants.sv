// Assertions on the loop's invariants around the chip model; each violation is printed and counted.
`timescale 1ps / 1fs

module invariants (
    input logic       ck_ref,
    input logic       inj,
    input logic [8:0] code,
    input logic       dither,
    input logic [4:0] band,
    input logic       park,
    input logic       lock,
    input logic       in_loop,
    input logic       reload,
    input logic       ring_on,
    input real        phase,
    input real        phase_ps,
    input real        rate,
    input logic       rising
);

    int violations = 0;

    task automatic report(input string message);
        violations++;
        if (violations <= 10) $display("assertion failed at %.4f us: %s", $realtime * 1e-6, message);
    endtask

    // The DAC's code and dither move only between injections.
    always @(code or dither) if (ring_on === 1'b1)
        assert (inj !== 1'b1) else report($sformatf("code moved to %0d, dither %0d, during an injection", code,
                                                    dither));

    // A band moves by one step a hand-over; only a reload from the registers or a search may move it further.
    logic [4:0] band_before = '0;
    always @(band) begin
        if (in_loop === 1'b1 && ring_on === 1'b1 && reload !== 1'b1)
            assert (band == band_before + 5'd1 || band == band_before - 5'd1)
            else report($sformatf("band moved from %0d to %0d in the loop", band_before, band));
        band_before = band;
    end

    // The forwarded clocks are parked whenever the sequencer is not in the loop, and lock only stands in it.
    always @(posedge ck_ref) begin
        #1;
        assert (in_loop === 1'b1 || park === 1'b1) else report("forwarded clocks released outside the loop");
        assert (in_loop === 1'b1 || lock !== 1'b1) else report("lock outside the loop");
    end

    // Lock stands only over reference cycles of 16 ring cycles with p0 rising at the injection. The logic sees
    // a cycle through two synchroniser flops, so lock may outlast a wrong cycle by three cycles.
    real      last_phase = 0.0;
    real      now_phase;
    int       cycles;
    bit [3:0] wrong = '0;
    always @(posedge ck_ref) begin
        now_phase = phase + rate * ($realtime - phase_ps);
        cycles = int'($floor(now_phase) - $floor(last_phase));
        last_phase = now_phase;
        wrong = {wrong[2:0], cycles != 16 || !rising};
        assert (lock !== 1'b1 || !wrong[3])
        else report($sformatf("lock with %0d ring cycles or p0 falling three cycles before", cycles));
    end

endmodule
