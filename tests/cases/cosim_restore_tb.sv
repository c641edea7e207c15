// Drives the co-simulation wrapper as the whole deck does after a restore and prints the code each cycle.
`timescale 1ps / 1ps
module cosim_restore_tb;
    reg [0:3] in = 4'b0001;
    wire [0:27] out;
    integer cycle;

    loop_cosim dut (.in(in), .out(out));

    initial begin
        #1000;
        for (cycle = 0; cycle < 12; cycle = cycle + 1) begin
            in[2] = 1'b1;
            in[1] = cycle[1];
            #2500 in[0] = 1'b1;
            #2500 in[0] = 1'b0;
            $display("code %b", dut.code);
        end
        $finish;
    end
endmodule
