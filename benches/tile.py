"""The tile's deck pieces, shared by the ring, R2 and loop benches: loads, the free-running oscillator deck,
presets, mismatch copies, the seeded assembly and the reference sources."""
import os
import pathlib
import re
import shlex
import subprocess
import sys
import time

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RATIO = 16
SIGMA_V = 0.010
# 50 steps a ring period, but no more than 3 ps: steps of 6.25 ps at 3.2 GHz stopped on "Timestep too small"
# when the ring started, and steps of 4 ps at 4.8 GHz 89 ns into a run. A ten-cycle window at tt, 200 MHz ran
# through at 3 ps in 478 CPU-seconds, where one at 2 ps took 649.
MAX_STEP = 3e-12
# The whole deck and the balance run take at most 2 ps at ff_cold, now a crossing: with every net to the logic
# loaded, the whole deck at 200 MHz still stopped at 3 ps at the sixth injection, as the sampler's strobe rose.
# The corners that replaced it run at 3 ps: ff_hot's 300 MHz point ran clean and locked at 3 ps in the first
# clean-clone run with the new corners, and ss_cold's 300 MHz point at commit 6c498c5. 2 ps costs 1.45 to 1.6
# times the CPU.
FINE_STEP = 2e-12
FINE_CORNERS = {"ff_cold"}
TRIM_MID = 64
CODE_BITS = 9
BANDS = 32
PAIR_SPAN = 16
# The band search reads frequencies to about 0.1 % at 2 ps steps, which is all it needs; the final pair of codes
# runs at 1 ps.
SEARCH_STEP = "2p"
# Free-running frequency at mid-code of every band at tt, 25 C: Tile.frequency, 4 periods at 2 ps as the quick
# preset runs it, through benches/ngrun --corner tt on the schematic (bands 0 to 7 at commit 7b7fd8d, the rest at
# 91adec9, with the same analog/). The quick preset scales it by the corner's measured ratio, so only its
# band-to-band steps matter.
BAND_TABLE = {0: 2.129e9, 1: 2.202e9, 2: 2.281e9, 3: 2.364e9, 4: 2.459e9, 5: 2.554e9, 6: 2.661e9, 7: 2.771e9,
              8: 3.052e9, 9: 3.153e9, 10: 3.265e9, 11: 3.380e9, 12: 3.514e9, 13: 3.646e9, 14: 3.793e9, 15: 3.944e9,
              16: 4.395e9, 17: 4.540e9, 18: 4.700e9, 19: 4.864e9, 20: 5.055e9, 21: 5.242e9, 22: 5.450e9, 23: 5.662e9,
              24: 6.282e9, 25: 6.491e9, 26: 6.724e9, 27: 6.960e9, 28: 7.239e9, 29: 7.508e9, 30: 7.811e9, 31: 8.116e9}
QUICK_SPAN = 64
# The slowest ring a timing run waits for: the ring bench's slowest band at ss_cold read 1.01 GHz (band 0, code 0).
SLOWEST_RING_HZ = 0.8e9
# The logic's tracking rails. A preset code beyond one has the neighbouring band on that side measured too, and
# the band whose code lies nearer mid-code is taken, as the chip's search takes the nearer of a pair.
RAIL_ROOM = 32
BLOCKS = ["rx", "xor2", "pulsegen", "ring", "capbank", "idac", "bias", "sampler", "div16", "outbuf", "fwdrv"]


# the logic's synchroniser on the divider's state, a flip-flop's D a bit
STATE_PINS = "\n".join(f"Cst{bit} st{bit} 0 0.56f" for bit in range(8))

# The tile with its loads: phase outputs into 10 fF, forwarded clocks into the bond model and the next
# tile's receiver inputs (rx's input inverter; its trim legs sit behind it)
TILE = """Xtile ref_i_pad ref_q_pad ck0 ck90 ck180 ck270 fwd_i fwd_q ck_ref dec pol
+ band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5 code6 code7 code8 dither gain0 gain1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 inj_en ring_en bias_en div_rst_n park
+ st0 st1 st2 st3 st4 st5 st6 st7 cal otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 vdd 0 sourcelock
C0 ck0 0 10f
C90 ck90 0 10f
C180 ck180 0 10f
C270 ck270 0 10f
""" + STATE_PINS + """
* bond wires and the next tile's receiver inputs
.subckt rxinput in vdd vss
Np mid in vdd vdd pmos_rvt l=20n nfin=4
Nn mid in vss vss nmos_rvt l=20n nfin=3
Nns mid in stack vss nmos_rvt l=20n nfin=1
Nnt stack vdd vss vss nmos_rvt l=20n nfin=1
Cmid mid vss 2f
.ends rxinput
Cnear_i fwd_i 0 100f
Lbond_i fwd_i bond_i 1n
Rbond_i bond_i far_i 0.5
Cfar_i far_i 0 100f
Xnext_i far_i vdd_load 0 rxinput
Cnear_q fwd_q 0 100f
Lbond_q fwd_q bond_q 1n
Rbond_q bond_q far_q 0.5
Cfar_q far_q 0 100f
Xnext_q far_q vdd_load 0 rxinput
"""


class SimulationFailed(Exception):
    pass


def environment(bench, fref=False):
    """[folder, header, netlist, vdd] and f_ref when asked, from the environment signoff and benches/ngrun give a
    command bench; a missing or bad value ends the bench under its name."""
    env = os.environ
    try:
        found = [env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])]
        if fref:
            found.append(float(env["SIGNOFF_FREF"]))
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set")
    except ValueError as error:
        sys.exit(f"{bench}: {error}")
    return found


# Three static gmin steps, then source stepping: ngspice's dynamic gmin stepping took 615 of the 1400 Newton
# iterations of a sampler offset run and 165 s of an I-path deck's 227 (tt, 4.8 GHz), where this search took half
# the sampler run's CPU and 62 s, with the same waveforms to 2e-5 V. The ring bench's own search is alike.
QUICK_OP = "gminsteps=3"
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed|source stepping failed", re.I)


def ngspice(deck, cwd, env=None):
    """Run ngspice in batch mode on deck in cwd: (output, exit code, wall seconds, CPU seconds of this run).

    The CPU is the run's own rusage, so runs that a bench starts side by side each count their own.
    """
    begun = time.time()
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=cwd, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    with process.stdout:
        output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return output, process.returncode, time.time() - begun, usage.ru_utime + usage.ru_stime


def stopped_on_timestep(error):
    """Whether a run stopped on ngspice's "Timestep too small", in a transient or in its operating point."""
    return "timestep too small" in str(error).lower()


def waves(name, saves):
    """The control block that runs a deck and writes the saved vectors to NAME.dat for measure.read_wrdata."""
    return f""".control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {saves}
.endc"""


def band_fit(frequency, band, target, span, mid=None):
    """The code for target in one band, from its mid-code frequency (mid, when already run) and a second code span
    toward the target, assuming a constant LSB: a dict of band, code, lsb_hz, f_mid_hz, f_other_hz, other_code."""
    mid_code = 1 << (CODE_BITS - 1)
    f_mid = frequency(band, mid_code) if mid is None else mid
    if f_mid <= 0:
        raise SimulationFailed(f"band {band}: the ring runs below {SLOWEST_RING_HZ / 1e9:.2f} GHz at mid-code")
    other = mid_code + (span if f_mid < target else -span)
    f_other = frequency(band, other)
    lsb_hz = (f_other - f_mid) / (other - mid_code)
    if lsb_hz <= 0:
        raise SimulationFailed(f"band {band}: frequency does not rise with the DAC code")
    return {"band": band, "code": mid_code + (target - f_mid) / lsb_hz, "lsb_hz": lsb_hz, "f_mid_hz": f_mid,
            "f_other_hz": f_other, "other_code": other}


def band_walk(frequency, band, target, span, note=print, seen=None):
    """The band and code for target, from band on: band_fit, then a step to the neighbour above where the code
    lies past the DAC's top and below where it lies under code 0, until the code falls on the DAC.

    A code beyond RAIL_ROOM of an end has the neighbour on that side fitted too, and the band nearer mid-code
    is taken. seen maps bands to mid-code frequencies already run, and gains every band fitted here. Fails where
    the code leaves the DAC at band 0 or 31, or where two neighbours put it past each other's ends (a gap
    between bands).
    """
    top = (1 << CODE_BITS) - 1
    mid_code = 1 << (CODE_BITS - 1)
    seen = {} if seen is None else seen
    fitted = {}

    def fit(number):
        if number not in fitted:
            fitted[number] = band_fit(frequency, number, target, span, seen.get(number))
            seen[number] = fitted[number]["f_mid_hz"]
            note(f"band {number}: code {fitted[number]['code']:.1f} for {target / 1e9:.3f} GHz, "
                 f"{fitted[number]['f_mid_hz'] / 1e9:.4f} GHz at mid-code")
        return fitted[number]

    direction = 0
    for _ in range(BANDS):
        code = fit(band)["code"]
        if 0 <= code <= top:
            side = 1 if code > top - RAIL_ROOM else -1 if code < RAIL_ROOM else 0
            if side and 0 <= band + side < BANDS:
                neighbour = fit(band + side)
                if 0 <= neighbour["code"] <= top and abs(neighbour["code"] - mid_code) < abs(code - mid_code):
                    return neighbour
            return fitted[band]
        step = 1 if code > top else -1
        if direction and step != direction:
            pair = sorted((band - direction, band))
            raise SimulationFailed(f"no band reaches {target / 1e9:.3f} GHz at this corner: it falls between band "
                                   f"{pair[0]}'s top code and band {pair[1]}'s code 0")
        if not 0 <= band + step < BANDS:
            raise SimulationFailed(f"no band reaches {target / 1e9:.3f} GHz at this corner: band {band} would need "
                                   f"code {code:.0f}")
        direction = step
        band += step
    raise SimulationFailed(f"no band reaches {target / 1e9:.3f} GHz at this corner")


class Tile:
    def __init__(self, folder, header, netlist, vdd, fref):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.cells = self.netlist.read_text()
        self.vdd = vdd
        self.fref = fref
        self.fout = RATIO * fref
        self.log = []
        self.cpu = {}
        self.starts = {}
        self.pulse_delay = {}
        # Q's lateness past a quarter period, in seconds, wherever a deck drives Q or stands in for it
        self.q_late = 0.0
        # the first attempt's largest step in spice_stepped
        self.first_step = MAX_STEP

    def note(self, text):
        self.log.append(text)
        print(f"* {text}", flush=True)

    def spice_stepped(self, name, deck, step):
        """A transient deck run at its step but no more than first_step, then on "Timestep too small" at 1 ps and
        then under gear at its step.

        At ff_cold with the rx trim high, trap and gear both stopped the whole deck at 3 ps and trap got through at
        1 ps; elsewhere trap could ring itself to a stop on long runs, which gear at the same steps damps.
        """
        first = deck.replace(f".tran {step:.3e} ", f".tran {min(step, self.first_step):.3e} ")
        attempts = [("trap", first), ("trap", deck.replace(f".tran {step:.3e} ", ".tran 1.000e-12 ")), ("gear", deck)]
        for number, (method, text) in enumerate(attempts):
            try:
                self.spice(name, text, method=method)
                return
            except SimulationFailed as error:
                if not stopped_on_timestep(error) or number == len(attempts) - 1:
                    raise
                self.note(f"{name}: stopped ({error}); attempt {number + 2} of {len(attempts)}")

    def spice(self, name, body, method="trap", solver="", quick_op=True):
        """Run one deck in the bench's folder and return its log; solver "klu" asks for ngspice's KLU.

        quick_op takes three static gmin steps before source stepping in place of ngspice's dynamic gmin
        stepping, and runs the deck again with ngspice's own search if that finds no operating point.
        """
        deck = self.folder / f"{name}.sp"
        wall = cpu = 0.0
        # rshunt: without it the operating point at -40 C fails on a NaN in the first Newton step, and 1e10
        # still left the I-path seeds' deck without one at tt, 200 MHz. The balance run's core at ss_cold, band
        # 16, code 190 found none at 1e9 by either search and found one at 1e8 and at 1e10, so a deck that fails
        # both searches at 1e9 runs once more at 1e10.
        searches = [(QUICK_OP, 1e9), ("", 1e9), ("", 1e10)] if quick_op else [("", 1e9)]
        for number, (search, shunt) in enumerate(searches):
            deck.write_text(f"* sourcelock loop bench: {name}\n.include {self.header}\n"
                            f".option method={method} rshunt={shunt:g} {search} {solver}\n{body}\n.end\n")
            log, returncode, run_wall, run_cpu = ngspice(deck.name, self.folder)
            wall += run_wall
            cpu += run_cpu
            if number == len(searches) - 1 or not OP_FAILED.search(log):
                break
            self.note(f"{name}: no operating point from the quick search; run again with ngspice's own" if search
                      else f"{name}: no operating point at rshunt {shunt:g}; run again at {searches[-1][1]:g}")
        self.cpu[name] = (wall, cpu)
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines() if not re.search(r"Error: measure|meas.*failed", line)
               and re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|[Tt]imestep too small|"
                            r"no such command|Unable to open|^Too (few|many) parameters", line)]
        if returncode != 0 or bad:
            raise SimulationFailed(f"{name}: " + ("; ".join(bad[:3]) if bad else f"exit {returncode}"))
        return log

    # ---- deck pieces

    def bits(self, prefix, value, width):
        return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}

    def sources(self, levels):
        """Static logic levels, each behind 100 ohm like a logic output."""
        lines = []
        for node, level in levels.items():
            lines.append(f"V{node}_src {node}_src 0 {self.vdd if level else 0}")
            lines.append(f"R{node}_src {node}_src {node} 100")
        return "\n".join(lines)

    def oscillator(self, band, code, gain):
        """The ring with its DAC, bias and every load it sees in the assembly; injection and sampler idle.

        The divider stays in: its kick through the buffer makes the period repeat every four cycles (207.8 to
        208.8 ps at 4.8 GHz), which biases a count of a few periods by several LSB.
        """
        levels = {**self.bits("band", band, 5), **self.bits("code", code, CODE_BITS), **self.bits("gain", gain, 2),
                  "bias_en": 1}
        return f"""
.include {self.netlist}
{self.sources(levels)}
Vdd vdd 0 {self.vdd}
Ven en_src 0 PWL(0 0 50p 0 70p {self.vdd})
Ren en_src ring_en 100
Xbias iref bias_en vdd 0 bias
Xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 0 gain0 gain1 band3 band4 iref ictl vdd 0 idac
Xring 0 ring_en ictl band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
Xsampler p0 p4 p2 p6 0 0 0 dec pol 0 0 0 0 0 0 0 vdd 0 sampler
Xb0 p0 ck0 vdd 0 outbuf
Xb1 p1 ck_div vdd 0 outbuf
Xb2 p2 ck90 vdd 0 outbuf
Xb3 p3 d3 vdd 0 outbuf
Xb4 p4 ck180 vdd 0 outbuf
Xb5 p5 d5 vdd 0 outbuf
Xb6 p6 ck270 vdd 0 outbuf
Xb7 p7 d7 vdd 0 outbuf
Cd3 d3 0 10f
Cd5 d5 0 10f
Cd7 d7 0 10f
Xdiv ck_div vdd div_i div_q s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 div16
Xpark 0 div_i div_q gate_i gate_q vdd 0 fwpark
Xfwd_i gate_i fwd_i vdd 0 fwdrv
Xfwd_q gate_q fwd_q vdd 0 fwdrv
C0 ck0 0 10f
C90 ck90 0 10f
C180 ck180 0 10f
C270 ck270 0 10f
Cfwd_i fwd_i 0 100f
Cfwd_q fwd_q 0 100f
"""

    def ring_ic(self, prefix=""):
        """The ring's held state (en low pulls p0 and p7 low) as initial conditions.

        The operating point with the ring held by en alone does not converge once the output buffers load it,
        so the held levels are given as .ic.
        """
        levels = [0] * 4 + [self.vdd] * 3 + [0]
        return ".ic " + " ".join(f"v({prefix}p{index})={level}" for index, level in enumerate(levels))

    def frequency(self, band, code, gain, periods=4, step="1p"):
        """Free-running ring frequency at one band and code, over a whole number of periods after it settles.

        Searches take 4 periods and the final codes 8, two turns of the divider's four-cycle pattern. The run
        lasts long enough for a ring at 16 f_ref. One that shows too few periods in it is run again for as long
        as its second rise says it needs, and then for as long as a ring at SLOWEST_RING_HZ needs; it reads as 0
        only if it is slower still. A run at a step over 1 ps that stops on "Timestep too small" is run again at
        1 ps.
        """
        name = f"freq_b{band}_c{code}_p{periods}"

        def deck(cap, stop):
            return self.oscillator(band, code, gain) + f"""
{self.ring_ic()}
.tran {0.01 / self.fout:.3e} {stop:.4e} 0 {cap}
.meas tran tstart when v(p0)={self.vdd / 2} rise=2
.meas tran tend when v(p0)={self.vdd / 2} rise={2 + periods}
"""
        longest = 0.5e-9 + (periods + 3) / min(self.fout, SLOWEST_RING_HZ)
        stop = 0.5e-9 + (periods + 3) / self.fout
        for attempt in range(3):
            try:
                log = self.spice(name, deck(step, stop))
            except SimulationFailed as error:
                if step == "1p" or not stopped_on_timestep(error):
                    raise
                self.note(f"{name}: stopped at {step} steps; repeated at 1p")
                log = self.spice(name, deck("1p", stop))
            found = {key: float(value) for key, value in
                     re.findall(r"^(tstart|tend)\s*=\s*([-+0-9.eE]+)", log, re.M)}
            if "tend" in found or stop >= longest:
                break
            # The second rise comes more than a period after en starts to rise (50 ps), as the first does not
            # come at once: 0.58 ns against a period of 0.44 ns at ss_cold, band 15.
            short, stop = stop, longest
            if attempt == 0 and "tstart" in found:
                stop = min(found["tstart"] + (periods + 1) * (found["tstart"] - 50e-12), longest)
            self.note(f"band {band} code {code}: fewer than {periods} periods in {short * 1e9:.2f} ns; run again to "
                      f"{stop * 1e9:.2f} ns")
        if "tstart" not in found:
            raise SimulationFailed(f"band {band} code {code}: the ring did not oscillate")
        if "tend" not in found:
            return 0.0
        self.starts[(band, code)] = found["tstart"]
        return periods / (found["tend"] - found["tstart"])

    # ---- presets

    def preset(self, gain):
        """Band, fractional code and LSB in Hz for a free-running frequency of 16 f_ref."""
        target = self.fout
        low, high = 0, BANDS - 1
        mid_code = 1 << (CODE_BITS - 1)
        seen = {}
        while low < high:
            band = (low + high) // 2
            seen[band] = self.frequency(band, mid_code, gain, step=SEARCH_STEP)
            if seen[band] < target:
                low = band + 1
            else:
                high = band
        candidates = sorted({max(0, low - 1), low})
        best = None
        for band in candidates:
            slow = self.frequency(band, 0, gain, step=SEARCH_STEP)
            fast = self.frequency(band, (1 << CODE_BITS) - 1, gain, step=SEARCH_STEP)
            self.note(f"band {band}: {slow / 1e9:.4f} to {fast / 1e9:.4f} GHz over the DAC")
            if slow <= target <= fast:
                estimate = (target - slow) / (fast - slow) * ((1 << CODE_BITS) - 1)
                if best is None or abs(estimate - mid_code) < abs(best[1] - mid_code):
                    best = (band, estimate)
        if best is None:
            raise SimulationFailed(f"no band reaches {target / 1e9:.3f} GHz at this corner")
        band, estimate = best

        # Two codes PAIR_SPAN apart around the estimate, eight periods each (two turns of the divider's
        # four-cycle pattern), interpolated; a target more than a quarter span outside the pair is measured again
        # around it.
        top = (1 << CODE_BITS) - 1
        centre = estimate
        for _ in range(2):
            code_a = int(min(max(round(centre) - PAIR_SPAN // 2, 0), top - PAIR_SPAN))
            code_b = code_a + PAIR_SPAN
            f_a, f_b = self.frequency(band, code_a, gain, 8), self.frequency(band, code_b, gain, 8)
            lsb_hz = (f_b - f_a) / PAIR_SPAN
            if lsb_hz <= 0:
                raise SimulationFailed(f"band {band}: frequency does not rise with the DAC code")
            exact = code_a + (target - f_a) / lsb_hz
            if code_a - PAIR_SPAN / 4 <= exact <= code_b + PAIR_SPAN / 4:
                break
            centre = exact
        self.note(f"preset band {band}, code {exact:.2f} (LSB {100 * lsb_hz / target:.4f} % of f_out)")
        return band, exact, lsb_hz

    def quick_preset(self, gain):
        """Band, fractional code and LSB in Hz for 16 f_ref from a few runs of 4 periods at 2 ps steps.

        The first band comes from BAND_TABLE scaled by the ratio measured at mid-code of a guessed band, the code
        and LSB from a second code QUICK_SPAN away, and band_walk steps on to a neighbour where that code falls off
        the DAC. It is coarser than preset(), which is enough where the loop bench measures the tile's own
        frequency at the code later.
        """
        target = self.fout
        mid_code = 1 << (CODE_BITS - 1)

        def nearest(scale):
            return min(BAND_TABLE, key=lambda band: abs(BAND_TABLE[band] * scale - target))

        seen = {}
        band = nearest(1.0)
        for _ in range(3):
            seen[band] = self.frequency(band, mid_code, gain, step=SEARCH_STEP)
            if seen[band] <= 0:
                raise SimulationFailed(f"band {band}: the ring runs below {SLOWEST_RING_HZ / 1e9:.2f} GHz at "
                                       f"mid-code")
            guess = nearest(seen[band] / BAND_TABLE[band])
            if guess in seen:
                break
            band = guess
        band = min(seen, key=lambda probed: abs(seen[probed] - target))
        self.note("mid-code: " + ", ".join(f"band {probed} {seen[probed] / 1e9:.4f} GHz" for probed in sorted(seen)))
        placed = band_walk(lambda band, code: self.frequency(band, code, gain, step=SEARCH_STEP), band, target,
                           QUICK_SPAN, self.note, seen)
        self.note(f"preset band {placed['band']}, code {placed['code']:.2f} "
                  f"(LSB {100 * placed['lsb_hz'] / target:.4f} % of f_out)")
        return placed["band"], placed["code"], placed["lsb_hz"]

    # ---- mismatch

    def seeded(self, subckt, seed):
        return mismatch.with_mismatch(self.cells, subckt, seed, SIGMA_V, rename=f"{subckt}_s{seed}")

    def injection_skew(self, band, code, gain, seeds, trim=TRIM_MID, name="iskew"):
        """Rise/fall skew of the injection instants on I's edges for seeds of the I path at one trim code."""
        found = self.injection_skew_cases(band, code, gain, [(seed, trim) for seed in seeds], name)
        return {seed: skew for (seed, _), skew in found.items()}

    def injection_skew_cases(self, band, code, gain, cases, name="iskew"):
        """Rise/fall skew of the injection instants on I's edges, for (seed, trim) cases of the I path.

        Each case is a seeded copy of rx, xor2 and pulsegen with its own trim code; the result maps each case to
        its skew in seconds.
        """
        # I high for 0.5 ns with Q rising in between: x rises on both of I's edges as at f_ref, and the run
        # holds the two injections without the idle part of a reference cycle. The operating point is settled, so
        # I rises after 0.1 ns. The run ends 0.45 ns after I falls: at ss_hot the pulse comes later than at tt, and
        # a run 0.3 ns after it missed the second pulse.
        rise_at, fall_at, q_at = 0.1e-9, 0.6e-9, 0.35e-9 + self.q_late
        edge = 20e-12
        stop = 1.05e-9
        copies, lines = [], []
        for seed in sorted({seed for seed, _ in cases}):
            copies += [self.seeded("rx", seed), self.seeded("xor2", seed), self.seeded("pulsegen", seed)]
        levels = {**self.bits("band", band, 5), **self.bits("code", code, CODE_BITS), **self.bits("gain", gain, 2),
                  "bias_en": 1}
        for index, (seed, trim) in enumerate(cases):
            levels.update(self.bits(f"trim{trim}_", trim, 7))
            taps = " ".join(f"trim{trim}_{bit}" for bit in range(7))
            lines.append(f"""Xrxi{index} ri_pad ri{index} {taps} vdd 0 rx_s{seed}
Xxor{index} ri{index} rq x{index} vdd 0 xor2_s{seed}
Xpg{index} x{index} vdd ictl band0 band1 band2 inj{index} smp{index} stb{index} vdd 0 pulsegen_s{seed}
Xinjload{index} inj{index} smp{index} stb{index} vdd 0 injload""")
        saves = " ".join(f"v(inj{index}) v(x{index})" for index in range(len(cases)))
        deck = f"""
.include {self.netlist}
{''.join(copies)}
{chr(10).join(lines)}
.subckt injload inj smp stb vdd vss
* the ring's short and the sampler's gate on inj, and the sampler's gates and wire on smp and stb, as in the
* assembly; with smp and stb bare, stb was kicked beyond the rails and the deck stopped at 2 ps at ff_cold
Nshort a inj b vss nmos_rvt l=20n nfin=4
Ngate c inj vss vss nmos_rvt l=20n nfin=4
Ra a vss 1k
Rb b vdd 1k
Rc c vdd 1k
Csmp smp vss 1f
Cstb stb vss 1f
.ends injload
{self.sources(levels)}
Vdd vdd 0 {self.vdd}
Xbias iref bias_en vdd 0 bias
Xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 0 gain0 gain1 band3 band4 iref ictl vdd 0 idac
Vri ri_src 0 PWL(0 0 {rise_at:.4e} 0 {rise_at + edge:.4e} {self.vdd} {fall_at:.4e} {self.vdd} {fall_at + edge:.4e} 0)
Vrq rq_src 0 PWL(0 0 {q_at:.4e} 0 {q_at + edge:.4e} {self.vdd})
Rri ri_src ri_pad 50
Rrq rq_src rq_pad 50
* One Q receiver serves every case: x rises on I's edges while Q stands still, so Q's slower edges under the
* shared load move neither injection.
Xrxq rq_pad rq 0 0 0 0 0 0 vdd vdd 0 rx
.tran STEP {stop:.5e}
{waves(name, saves)}
"""
        # 2 ps steps move a seed's skew by at most 0.11 ps from 1 ps steps, for 0.63 of the CPU (tt, eight seeds);
        # the 1 ps repeat stays as a fallback, from when the deck stopped at 2 ps at ff_cold with smp and stb bare.
        # KLU found one deck's operating point in 7 s where the default solver took 165 s of gmin stepping (tt,
        # 4.8 GHz), and left the skews as they were to 0.001 ps; where it finds none, the default solver runs.
        attempts = [("klu", "2p"), ("", "2p"), ("", "1p")]
        for number, (solver, step) in enumerate(attempts):
            try:
                self.spice(name, deck.replace(".tran STEP ", f".tran {step} "), solver=solver)
                break
            except SimulationFailed as error:
                if number == len(attempts) - 1 or (number == 1 and not stopped_on_timestep(error)):
                    raise
                self.note(f"{name}: stopped ({error}); attempt {number + 2} of {len(attempts)}")
        data = measure.read_wrdata(self.folder / f"{name}.dat",
                                   [f"v(inj{index})" for index in range(len(cases))]
                                   + [f"v(x{index})" for index in range(len(cases))] + ["time"])
        skews = {}
        for index, case in enumerate(cases):
            centres = measure.pulse_centres(data["time"], data[f"v(inj{index})"], self.vdd / 2)
            after_rise = centres[(centres > rise_at) & (centres < fall_at)]
            after_fall = centres[centres > fall_at]
            if not len(after_rise) or not len(after_fall):
                raise SimulationFailed(f"I path seed {case[0]} at trim {case[1]}: no injection on one of I's edges")
            skews[case] = (after_rise[0] - rise_at) - (after_fall[0] - fall_at)

            # the pulse generator's own delay, from x's rise to the pulse centre
            x_rises = measure.crossings(data["time"], data[f"v(x{index})"], self.vdd / 2, "rise")
            delays = [centre - x_rises[x_rises < centre][-1] for centre in (after_rise[0], after_fall[0])
                      if numpy.any(x_rises < centre)]
            if len(delays) == 2:
                self.pulse_delay[case] = sum(delays) / 2
        return skews

    def reference_delay(self, rx_seed, trim, name="refpath"):
        """Delay from an edge of I at the source to x rising, through the seeded receiver of I at its trim and
        the seeded XOR with the receiver of Q, loaded as in the assembly; the mean of I's two edges."""
        rise_at, fall_at, q_at = 0.3e-9, 0.8e-9, 0.55e-9
        edge = 20e-12
        levels = self.bits("trim", trim, 7)
        deck = f"""
.include {self.netlist}
{self.seeded("rx", rx_seed)}
{self.seeded("xor2", rx_seed)}
{self.sources(levels)}
Vdd vdd 0 {self.vdd}
Vi i_src 0 PWL(0 0 {rise_at:.4e} 0 {rise_at + edge:.4e} {self.vdd} {fall_at:.4e} {self.vdd} {fall_at + edge:.4e} 0)
Vq q_src 0 PWL(0 0 {q_at:.4e} 0 {q_at + edge:.4e} {self.vdd})
Ri i_src ref_i 50
Rq q_src ref_q 50
Xrx_i ref_i ri trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 rx_s{rx_seed}
Xrx_q ref_q rq 0 0 0 0 0 0 vdd vdd 0 rx
Xck_ref ri ck_ref vdd 0 outbuf
Xxor ri rq x vdd 0 xor2_s{rx_seed}
* the pulse generator's input, about
Cx x 0 1f
""" + "\n".join(f"Cw_{node} {node} 0 {{cw}}" for node in ("ri", "rq", "x")) + f"""
.tran 1p 1.25e-9
{waves(name, "v(x)")}
"""
        self.spice(name, deck)
        data = measure.read_wrdata(self.folder / f"{name}.dat", ["time", "v(x)"])
        rises = measure.crossings(data["time"], data["v(x)"], self.vdd / 2, "rise")
        after_rise, after_fall = rises[(rises > rise_at) & (rises < fall_at)], rises[rises > fall_at]
        if not len(after_rise) or not len(after_fall):
            raise SimulationFailed(f"reference path, I path seed {rx_seed}: x does not rise on one of I's edges")
        return ((after_rise[0] - rise_at) + (after_fall[0] - fall_at)) / 2

    def core_netlist(self, rx, xor, pulse, sampler):
        """The reference path and core of core_deck, with the named cells for I's receiver, the XOR, the pulse
        generator and the sampler, wired and loaded as in the assembly."""
        return f"""Xrx_i ref_i ri trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 {rx}
Xrx_q ref_q rq 0 0 0 0 0 0 vdd vdd 0 rx
Xck_ref ri ck_ref vdd 0 outbuf
Xxor ri rq x vdd 0 {xor}
Xbias iref bias_en vdd 0 bias
Xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 dither gain0 gain1 band3 band4 iref ictl vdd 0 idac
Xring inj ring_en ictl band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
Xpulse x inj_en ictl band0 band1 band2 inj smp stb vdd 0 {pulse}
Xsampler p0 p4 p2 p6 inj smp stb dec pol cal otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 vdd 0 {sampler}
Xbuf0 p0 ck0 vdd 0 outbuf
Xbuf2 p2 ck90 vdd 0 outbuf
Xbuf4 p4 ck180 vdd 0 outbuf
Xbuf6 p6 ck270 vdd 0 outbuf
Xbuf1 p1 ck_div vdd 0 outbuf
Xbuf3 p3 dummy3 vdd 0 outbuf
Xbuf5 p5 dummy5 vdd 0 outbuf
Xbuf7 p7 dummy7 vdd 0 outbuf
Cd3 dummy3 0 10f
Cd5 dummy5 0 10f
Cd7 dummy7 0 10f
Xdiv ck_div div_rst_n div_i div_q st0 st1 st2 st3 st4 st5 st6 st7 vdd 0 div16
C0 ck0 0 10f
C90 ck90 0 10f
C180 ck180 0 10f
C270 ck270 0 10f
* the logic's input pins, as benches/cosim.inc puts them in the whole deck
Cpin_ck_ref ck_ref 0 0.54f
Cpin_dec dec 0 0.56f
Cpin_pol pol 0 0.56f
{STATE_PINS}
""" + "\n".join(f"Cw_{node} {node} 0 {{cw}}" for node in ("ri", "rq", "x", "inj", "smp", "stb", "iref", "ictl",
                                                          "ck_div", "dummy3", "dummy5", "dummy7", "div_i",
                                                          "div_q", "ck_ref", "dec", "pol",
                                                          *(f"st{bit}" for bit in range(8))))

    def core_deck(self, band, code, gain, rx_seed, trim, sampler_seed, otrim, i_edges, q_edges, stop, name, saves):
        """The tile's reference path and core at a held code: the seeded receiver of I at its trim, the receiver of
        Q, the seeded XOR and pulse generator, the seeded sampler, the ring with its DAC and bias, the phase buffers
        and the divider, wired and loaded as in the assembly.

        i_edges and q_edges are the moments of each reference's edges, the first of each rising; both references
        come through 50 ohm with 20 ps edges as in the whole deck. The forwarded clocks' park gate and drivers are
        left out, as they reach the ring only through the divider's outputs. Bias and DAC are on from the operating
        point and the ring starts from its held levels as in the oscillator deck.
        """
        levels = {**self.bits("band", band, 5), **self.bits("code", code, CODE_BITS), **self.bits("gain", gain, 2),
                  **self.bits("trim", trim, 7), **self.bits("otrim", otrim, 6), "dither": 0, "bias_en": 1,
                  "inj_en": 1, "div_rst_n": 1, "cal": 0}
        edge = 20e-12

        def square(edges):
            points, level = ["0 0"], 0.0
            for moment in edges:
                points += [f"{moment:.6e} {level}", f"{moment + edge:.6e} {self.vdd - level}"]
                level = self.vdd - level
            return " ".join(points)

        step = min(0.02 / self.fout, MAX_STEP)
        deck = f"""
.include {self.netlist}
{self.seeded("rx", rx_seed)}
{self.seeded("xor2", rx_seed)}
{self.seeded("pulsegen", rx_seed)}
{self.seeded("sampler", sampler_seed)}
{self.sources(levels)}
Vdd vdd 0 {self.vdd}
Ven en_src 0 PWL(0 0 50p 0 70p {self.vdd})
Ren en_src ring_en 100
Vref_i ref_i_src 0 PWL({square(i_edges)})
Rref_i ref_i_src ref_i 50
Vref_q ref_q_src 0 PWL({square(q_edges)})
Rref_q ref_q_src ref_q 50
{self.core_netlist(f"rx_s{rx_seed}", f"xor2_s{rx_seed}", f"pulsegen_s{rx_seed}", f"sampler_s{sampler_seed}")}
{self.ring_ic()}
.save {" ".join(saves)}
.tran {step:.3e} {stop:.6e}
{waves(name, " ".join(saves))}
"""
        self.spice_stepped(name, deck, step)
        return measure.read_wrdata(self.folder / f"{name}.dat", ["time"] + saves)

    def assembly(self, rx_seed, sampler_seed):
        """The assembly with its I path and sampler swapped for the seeded copies."""
        text = (ROOT / "analog/sourcelock.sp").read_text()
        swaps = {"Xrx_i": ("rx", rx_seed), "Xxor": ("xor2", rx_seed), "Xpulse": ("pulsegen", rx_seed),
                 "Xsampler": ("sampler", sampler_seed)}
        lines = []
        for line in text.splitlines():
            name = line.split()[0] if line.strip() else ""
            if name in swaps:
                block, seed = swaps.pop(name)
                if not line.rstrip().endswith(f" {block}"):
                    raise SimulationFailed(f"assembly line {name} does not end in {block}")
                line = f"{line.rstrip()}_s{seed}"
            lines.append(line)
        if swaps:
            raise SimulationFailed(f"assembly lacks {', '.join(swaps)}")
        copies = [self.seeded("rx", rx_seed), self.seeded("xor2", rx_seed), self.seeded("pulsegen", rx_seed),
                  self.seeded("sampler", sampler_seed)]
        return "\n".join(copies) + "\n".join(lines) + "\n"

    def reference(self, name, delay, shift_at, shift, stop, rise_late=0.0):
        """A 0/vdd square wave at f_ref with 20 ps edges, every edge after shift_at moved by shift.

        rise_late delays the rising edges against the falling ones, as the upstream tile's duty error does.
        """
        half, edge = 0.5 / self.fref, 20e-12
        points, level, moment = ["0 0"], 0.0, delay
        while moment < stop:
            start = moment + (shift if moment > shift_at else 0.0) + (rise_late / 2 if level == 0 else -rise_late / 2)
            points += [f"{start:.6e} {level}", f"{start + edge:.6e} {self.vdd - level}"]
            level = self.vdd - level
            moment += half
        return f"V{name} {name}_src 0 PWL({' '.join(points)})\nR{name} {name}_src {name}_pad 50"

    def compile_logic(self):
        command = shlex.split((ROOT / "benches/cosim.cmd").read_text())
        run = subprocess.run([word.replace("$RUN", str(self.folder)) for word in command],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (self.folder / "iverilog.log").write_text(run.stdout)
        if run.returncode != 0:
            raise SimulationFailed("the logic did not compile: " + run.stdout.strip()[:400])


def behavioural(netlist, twins, folder):
    """A copy of the cells with some blocks swapped for their behavioural twins of model/spice."""
    text = netlist.read_text()
    for name in twins:
        if name not in BLOCKS:
            raise ValueError(f"no block {name}")
        lines = text.splitlines()
        start, end = mismatch.subckt_span(lines, name)
        twin = (ROOT / "model/spice" / f"{name}.sp").read_text()
        text = "\n".join(lines[:start] + lines[end + 1:]) + "\n" + twin + "\n"
    copy = folder / "cells_behavioural.spice"
    copy.write_text(text)
    return copy


