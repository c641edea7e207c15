// ngspice d_cosim wrapper of the whole logic, started in manual mode at a given band, code and gain
`timescale 1ps / 1ps

module calibration_cosim #(
    parameter int BAND = 16,
    parameter int CODE = 256,
    parameter int GAIN = 1,
    parameter int BIAS_CYCLES = 128
) (
    input  wire [0:3]  in,
    output wire [0:34] out
);

    wire ck_ref = in[0];
    wire dec    = in[1];
    wire pol    = in[2];
    wire rst_n  = in[3];

    wire [4:0] band;
    wire [8:0] code;
    wire       dither;
    wire [1:0] gain;
    wire [6:0] trim;
    wire [5:0] otrim;
    wire [7:0] reg_rdata;
    wire       inj_en, ring_en, bias_en, div_rst_n, park, cal, lock;

    // node order of the calibration deck, each bus least significant bit first
    assign out = {band[0], band[1], band[2], band[3], band[4],
                  code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7], code[8], dither,
                  gain[0], gain[1],
                  trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], trim[6],
                  inj_en, ring_en, bias_en, div_rst_n, cal,
                  otrim[0], otrim[1], otrim[2], otrim[3], otrim[4], otrim[5]};

    // host writes while the bias settles: band, code and gain, then manual mode
    localparam int WRITES = 4;
    logic       reg_we = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    int         cycle = 0;

    always @(negedge ck_ref) begin
        if (rst_n !== 1'b1) begin
            cycle = 0;
            reg_we <= 1'b0;
        end else begin
            cycle = cycle + 1;
            reg_we <= 1'b0;
            case (cycle)
                4: begin reg_we <= 1'b1; reg_addr <= 4'd2; reg_wdata <= 8'(BAND); end
                5: begin reg_we <= 1'b1; reg_addr <= 4'd3; reg_wdata <= 8'(CODE % 256); end
                6: begin reg_we <= 1'b1; reg_addr <= 4'd4; reg_wdata <= 8'((GAIN << 1) | (CODE / 256)); end
                7: begin reg_we <= 1'b1; reg_addr <= 4'd0; reg_wdata <= 8'b1000_0101; end
                default: ;
            endcase
        end
    end

    initial if (BIAS_CYCLES < WRITES + 4) $fatal(1, "calibration_cosim: BIAS_CYCLES too short for the writes");

    always @(negedge cal) if (rst_n === 1'b1) #1
        $display("calibration_cosim: cal fell with otrim %0d, status %b", otrim,
                 {logic_top.cal_fault, logic_top.cal_done});

    sourcelock_logic #(.BIAS_CYCLES(BIAS_CYCLES)) logic_top (
        .ck_ref(ck_ref),
        .rst_n(rst_n),
        .reg_we(reg_we),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .dec(dec),
        .pol(pol),
        .div_i(1'b0),
        .div_q(1'b0),
        .st(8'd0),
        .band(band),
        .code(code),
        .dither(dither),
        .gain(gain),
        .trim(trim),
        .inj_en(inj_en),
        .ring_en(ring_en),
        .bias_en(bias_en),
        .div_rst_n(div_rst_n),
        .park(park),
        .cal(cal),
        .otrim(otrim),
        .lock(lock)
    );

endmodule
