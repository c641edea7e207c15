import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ["rtl/sourcelock_logic.sv", "rtl/divider_count.sv", "rtl/loop_control.sv", "rtl/tracker.sv",
       "rtl/skew_servo.sv"]

# The logic held in reset with no clock, so values written into its registers stay there while its combinational
# logic reads them: the second pair the search picks, the shift a hand-over takes from each band, the held bits
# of the status register, the band step read-back and the rail shifts.
BENCH = """`timescale 1ps / 1ps
module logic_steps_tb;
    logic       ck_ref = 1'b0, rst_n = 1'bx, reg_we = 1'b0, dec = 1'b0, pol = 1'b0, div_i = 1'b0, div_q = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0, reg_rdata, st = '0;
    logic [4:0] band;
    logic [8:0] code;
    logic       dither;
    logic [1:0] gain;
    logic [6:0] trim;
    logic [5:0] otrim;
    logic       inj_en, ring_en, bias_en, div_rst_n, park, cal, lock;
    int         pairs [11][2] = '{'{16, 16}, '{17, 18}, '{19, 20}, '{22, 23}, '{15, 15}, '{15, 16}, '{1, 2},
                                  '{29, 30}, '{30, 31}, '{8, 8}, '{6, 7}};
    int         bands [7] = '{17, 16, 15, 23, 24, 0, 31};

    sourcelock_logic dut (.*);

    task automatic shifts(input string name);
        reg_addr = 4'd7;
        foreach (bands[index]) begin
            dut.search_band = 5'(bands[index]);
            #1 $display("%s band %0d up %0d down %0d held %b", name, bands[index], dut.step_up, dut.step_down,
                        reg_rdata[7:6]);
        end
    endtask

    // Reset starts from an unknown pin, so its fall is an event for every flop.
    initial begin
        #5 rst_n = 1'b0;
        #5;
        foreach (pairs[index])
            $display("pair %0d %0d other %0d", pairs[index][0], pairs[index][1],
                     dut.other_pair(5'(pairs[index][0]), 5'(pairs[index][1])));
        shifts("reset");
        dut.band_step = 9'd206;
        dut.coarse_step = 9'd351;
        dut.capacitor_up = 9'd150;
        dut.capacitor_down = 9'd140;
        dut.coarse_up = 9'd330;
        dut.coarse_down = 9'd320;
        dut.coarse_band = 5'd16;
        shifts("measured");
        dut.coarse_down = 9'd0;
        shifts("reversed");
        reg_addr = 4'd9;
        #1 $display("read-back %0d", reg_rdata);
        dut.control = 8'h45;
        #1 $display("read-back coarse %0d", reg_rdata);
        $display("up %0d %0d %0d %0d", dut.up_shift(9'd351, 9'd16), dut.up_shift(9'd200, 9'd20),
                 dut.up_shift(9'd0, 9'd5), dut.up_shift(9'd480, 9'd20));
        $display("down %0d %0d %0d", dut.down_shift(9'd351, 9'd27), dut.down_shift(9'd460, 9'd5),
                 dut.down_shift(9'd10, 9'd20));
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_steps")
    (folder / "logic_steps_tb.sv").write_text(BENCH)
    build = subprocess.run(["iverilog", "-g2012", "-s", "logic_steps_tb", "-o", str(folder / "tb.vvp"),
                            str(folder / "logic_steps_tb.sv"), *(str(ROOT / path) for path in TOP)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert build.returncode == 0, build.stdout
    run = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    assert run.returncode == 0, run.stdout
    return run.stdout


def shifts(log, name):
    found = re.findall(rf"^{name} band (\d+) up (\d+) down (\d+) held ([01]{{2}})$", log, re.MULTILINE)
    assert len(found) == 7, log
    return {int(band): (int(up), int(down), held) for band, up, down, held in found}


@pytest.mark.parametrize("base, chosen, other", [
    (16, 16, 32 + 15), (17, 18, 32 + 15), (19, 20, 32 + 23), (22, 23, 32 + 23), (15, 15, 32 + 14),
    (15, 16, 32 + 16), (1, 2, 0), (29, 30, 0), (30, 31, 0), (8, 8, 32 + 7), (6, 7, 32 + 7)])
def test_the_second_pair_is_the_other_kind_of_step_near_the_chosen_band(log, base, chosen, other):
    assert f"pair {base} {chosen} other {other}\n" in log


def test_each_hand_over_takes_the_shift_of_the_step_it_crosses(log):
    measured = shifts(log, "measured")
    assert measured[17] == (150, 140, "00")
    assert measured[16] == (150, 320, "00")
    assert measured[15] == (330, 140, "00")
    assert measured[23] == (0, 140, "01")
    assert measured[24] == (150, 0, "10")
    assert measured[0][1] == 0 and measured[31][0] == 0


def test_a_reversed_coarse_step_holds_only_its_own_hand_overs(log):
    reversed_step = shifts(log, "reversed")
    assert reversed_step[16] == (150, 0, "10")
    assert reversed_step[15] == (330, 140, "00")
    assert reversed_step[17] == (150, 140, "00")


def test_nothing_reads_held_before_a_search(log):
    assert all(held == "00" for _, _, held in shifts(log, "reset").values())


def test_control_bit_6_reads_the_coarse_step(log):
    assert "read-back 103\n" in log
    assert "read-back coarse 175\n" in log


def test_a_shift_that_would_land_on_the_other_rail_is_held(log):
    assert "up 335 220 0 0\n" in log
    assert "down 324 0 0\n" in log
