// ring model: phase of the injection-locked ring, in cycles of p0
//
// The phase advances at the DAC's frequency. Each injection pulls the nearer of the two lock points (p0 rising
// at whole cycles, p0 falling at half cycles) towards the pulse centre by beta of the error, which is the
// per-injection correction c(e) near zero. The correction stops growing at span cycles of error, which puts the
// locking range at beta span / 8 of f_out, and flips at the quarter cycle between the lock points.
// The offset of the nearer crossing from the centre is kept for the sampler, positive when the ring is late.
`timescale 1ps / 1fs

module ring_model (
    input  logic inj,
    input  logic en,
    input  real  freq_hz,
    output real  phase,
    output real  phase_ps,
    output real  rate,
    output real  offset_ps,
    output logic rising
);

    real beta = 0.45;
    real span = 0.25;
    real start_phase = -0.25;       // en low holds p0 low and p4 high

    real inj_rise_ps;
    real centre;
    real error;

    function automatic real phase_at(input real moment_ps);
        return phase + rate * (moment_ps - phase_ps);
    endfunction

    initial begin
        phase = start_phase;
        phase_ps = 0.0;
        rate = 0.0;
        offset_ps = 0.0;
        rising = 1'b1;
    end

    always @(freq_hz or en) begin
        phase = phase_at($realtime);
        phase_ps = $realtime;
        if (!en) phase = start_phase;
        rate = en ? freq_hz * 1e-12 : 0.0;
    end

    always @(posedge inj) inj_rise_ps = $realtime;

    always @(negedge inj) if (en && rate > 0.0) begin
        centre = phase_at((inj_rise_ps + $realtime) / 2.0);
        error = centre - $floor(2.0 * centre + 0.5) / 2.0;
        rising = $floor(2.0 * centre + 0.5) == 2.0 * $floor(centre + 0.25);
        offset_ps = -error / rate;
        phase = phase_at($realtime) - beta * (error > span ? span : error < -span ? -span : error);
        phase_ps = $realtime;
    end

endmodule
