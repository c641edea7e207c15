import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Drives model/sv/invariants.sv through one clean stretch and then one violation of the chosen kind.
BENCH = """`timescale 1ps / 1fs
module invariants_tb;
    logic ck_ref = 0, inj = 0, park = 1, lock = 0, in_loop = 0, reload = 0, ring_on = 1, rising = 1;
    logic [8:0] code = 9'd256;
    logic dither = 0;
    logic [4:0] band = 5'd0;
    real phase = 0.0, phase_ps = 0.0, rate = 4.8e9 * 1e-12;
    invariants rules (.*);
    always #1666.667 ck_ref = !ck_ref;
    initial begin
        string kind;
        void'($value$plusargs("kind=%s", kind));
        #5000 band = 5'd16;
        #5000 in_loop = 1; park = 0;
        #1000 band = 5'd17;
        #1000 code = 9'd255;
        #1000 lock = 1;
        #20000;
        if (kind == "code") begin inj = 1; #10 code = 9'd250; #40 inj = 0; end
        if (kind == "dither") begin inj = 1; #10 dither = 1; #40 inj = 0; end
        if (kind == "band") band = 5'd19;
        if (kind == "park") begin in_loop = 0; lock = 0; end
        if (kind == "count") begin @(posedge ck_ref); #100 rate = 4.5e9 * 1e-12; phase = 0.0; phase_ps = $realtime; end
        if (kind == "reload") begin reload = 1; #10 band = 5'd3; #10 reload = 0; end
        #20000 $display("violations %0d", rules.violations);
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("invariants")
    (folder / "invariants_tb.sv").write_text(BENCH)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "invariants_tb", "-o",
                    str(folder / "tb.vvp"), str(folder / "invariants_tb.sv"), str(ROOT / "model/sv/invariants.sv")],
                   check=True)
    return folder / "tb.vvp"


@pytest.mark.parametrize("kind, fired", [("none", False), ("reload", False), ("code", True), ("dither", True), ("band", True),
                                         ("park", True), ("count", True)])
def test_each_invariant_fires_only_on_its_violation(binary, kind, fired):
    run = subprocess.run(["vvp", "-n", str(binary), f"+kind={kind}"], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    counts = [int(line.split()[1]) for line in run.stdout.splitlines() if line.startswith("violations ")]
    assert len(counts) == 1, run.stdout
    assert (counts[0] > 0) == fired, run.stdout
