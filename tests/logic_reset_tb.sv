// Reset test of sourcelock_logic: outputs and register read-back still unknown after reset
`timescale 1ps / 1ps

module logic_reset_tb;

    logic       ck_ref = 1'b0;
    logic       rst_n = 1'bx;
    logic       reg_we = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic [7:0] reg_rdata;
    logic       dec = 1'b0;
    logic       pol = 1'b0;
    logic       div_i;
    logic       div_q;
    logic [7:0] st = '0;
    logic [4:0] band;
    logic [8:0] code;
    logic       dither;
    logic [1:0] gain;
    logic [6:0] trim;
    logic [5:0] otrim;
    logic       inj_en, ring_en, bias_en, div_rst_n, park, cal, lock;

    sourcelock_logic dut (.*);

    int unknown_outputs;
    int unknown_registers;
    bit running = 1'b0;

    always #1667 if (running) ck_ref = !ck_ref;

    // The divider free-runs from its own reset state, as in silicon, whatever the logic does.
    always #104 if (running) st = {st[6:0], !st[7]};
    assign div_i = st[0];
    assign div_q = st[4];

    // Each output port and each register address counts once, however many of its bits are unknown.
    task automatic survey(input string moment);
        logic [7:0] value;
        int outputs, registers;
        outputs = 0;
        registers = 0;
        if ($isunknown(band)) outputs++;
        if ($isunknown(code)) outputs++;
        if ($isunknown(dither)) outputs++;
        if ($isunknown(gain)) outputs++;
        if ($isunknown(trim)) outputs++;
        if ($isunknown(otrim)) outputs++;
        if ($isunknown(inj_en)) outputs++;
        if ($isunknown(ring_en)) outputs++;
        if ($isunknown(bias_en)) outputs++;
        if ($isunknown(div_rst_n)) outputs++;
        if ($isunknown(park)) outputs++;
        if ($isunknown(cal)) outputs++;
        if ($isunknown(lock)) outputs++;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            value = reg_rdata;
            if ($isunknown(value)) registers++;
        end
        $display("%s: %0d outputs and %0d registers unknown", moment, outputs, registers);
        if (outputs > unknown_outputs) unknown_outputs = outputs;
        if (registers > unknown_registers) unknown_registers = registers;
    endtask

    initial begin
        unknown_outputs = 0;
        unknown_registers = 0;

        // Reset with no clock at all, the asynchronous reset alone. rst_n starts unknown, as an undriven pin
        // at power-up, so its fall is an event for the flops.
        #100 rst_n = 1'b0;
        #1000 survey("reset, no clock");

        // clocks running in reset, then released
        running = 1'b1;
        #20000 survey("reset, clocks running");
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1 $display("reset value %0d %02h", address, reg_rdata);
        end
        rst_n = 1'b1;
        repeat (8) @(posedge ck_ref);
        #100 survey("eight cycles after release");

        $display("reset test: unknown outputs %0d registers %0d", unknown_outputs, unknown_registers);
        $display("reset_unknowns %0d", unknown_outputs + unknown_registers);
        $finish;
    end

endmodule
