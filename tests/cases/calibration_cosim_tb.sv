// The co-simulation wrapper in manual mode around a stand-in sampler whose offset crosses zero between otrim 36
// and 37: the ring starts at reset's codes, cal rises at the wrapper's codes with the ring on, and the SAR ends
// on 36.
`timescale 1ps / 1ps

module calibration_cosim_tb;

    logic        ck_ref = 1'b0, rst_n = 1'b0, dec = 1'b0;
    wire  [0:34] out;
    wire  [4:0]  band = {out[4], out[3], out[2], out[1], out[0]};
    wire  [8:0]  code = {out[13], out[12], out[11], out[10], out[9], out[8], out[7], out[6], out[5]};
    wire         dither = out[14];
    wire  [1:0]  gain = {out[16], out[15]};
    wire         inj_en = out[24], ring_en = out[25], cal = out[28];
    wire  [5:0]  otrim = {out[34], out[33], out[32], out[31], out[30], out[29]};
    int          failures = 0;

    calibration_cosim #(.BAND(17), .CODE(290), .GAIN(1), .BIAS_CYCLES(8)) wrapper (
        .in({ck_ref, dec, 1'b1, rst_n}),
        .out(out)
    );

    always #1667 ck_ref = !ck_ref;
    always @(posedge ck_ref or negedge ck_ref) dec <= #200 cal && otrim <= 6'd36;

    always @(posedge cal) begin
        #1;
        if (!(ring_en && inj_en && band == 5'd17 && code == 9'd290 && !dither && gain == 2'd1)) begin
            failures++;
            $display("cal rose with ring_en %b inj_en %b band %0d code %0d gain %0d", ring_en, inj_en, band, code,
                     gain);
        end
    end

    initial begin
        #5000 rst_n = 1'b1;
        wait (wrapper.logic_top.cal_done === 1'b1);
        #1000;
        if (otrim != 6'd36 || cal) failures++;
        $display("otrim %0d, cal %b, status %b", otrim, cal, {wrapper.logic_top.cal_fault,
                                                              wrapper.logic_top.cal_done});
        $display("result %s", failures == 0 ? "pass" : "FAIL");
        $finish;
    end

    initial begin
        #2e6 $display("result FAIL: no calibration in 2 us");
        $finish;
    end

endmodule
