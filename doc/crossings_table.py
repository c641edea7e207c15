#!/usr/bin/env python3
"""doc/crossings.md from the crossing runs' folders: each block's shortest bench at ss_hot and ff_cold."""
import argparse
import pathlib
import re
import sys

CROSSINGS = ["ss_hot", "ff_cold"]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# what benches/ngrun takes for a failed deck; ASAP7's models abort with exit code 0, so the log is the record
DECK_FAILURES = ("Error", "ERROR", "simulation(s) aborted", "Timestep too small")

# the figures each bench is judged by at the typical corner; a bench not named here shows all it printed
KEYS = {
    "codes": ["runts", "iq_swaps", "phase_dev_ps"],
    "div16": ["fclk_ghz", "ratio", "duty", "iq_quarter", "div_ok", "power_uw"],
    "fwdrv": ["edge_ps", "skew_ps", "power_two_uw"],
    "idac": ["carry_step_min_lsb", "idac_bias_power_mw"],
    "outbuf": ["delay_ps", "duty_err_pct", "power_four_uw"],
    "pulsegen.4g8": ["width_ratio", "smp_from_centre_ps", "stb_from_end_ps", "power_uw"],
    "ring_bench": ["fmin_ghz", "fmax_ghz", "overlap_pct"],
    "ring_start": ["hold_p0", "start_ok"],
    "rx": ["range_up_ps", "range_down_ps", "step_max_ps", "power_uw"],
    "sampler": ["null_ps", "decision_ps", "pol_rising", "pol_falling", "cal_low", "cal_high", "power_uw"],
    "xor2": ["asymmetry_ps", "xor_power_uw"],
}

HEADER = """# Crossings

Each block's shortest bench runs once at the two crossings of the corners: ss at 125 °C and ff at -40 °C, each at
its corner's supply and passives (0.665 V and rs and cs 1.2 with ss, 0.735 V and 0.8 with ff). They are not
sign-off rows. `make crossings` runs them and this page is generated from their folders by `doc/crossings_table.py`
(`make crossings-table`); every figure is from a schematic (transistor) run, printed as the bench printed it,
beside the commit that `benches/ngrun` found checked out for that run ("dirty" where the tree differed from it).
A run failed where its deck's log holds an ngspice error or abort, or where it left out a figure it is judged
by. A failed run stays in the table with the log line that shows why. A bench missing here was not run at
that crossing. The table gives figures only and judges none of them against the specification's limits.
"""


def figures(text):
    """The bench's own figure lines, in order; a name printed twice keeps its last value."""
    found = {}
    for name, value in FIGURE.findall(text):
        found[name] = float(value)
    return found


def runs(folder):
    """{(bench, crossing): (commit, figures)} from folders named BENCH.CROSSING holding run.log or command.log and
    the commit.txt that benches/ngrun writes; a run that printed no figure maps to an empty dict."""
    table = {}
    for path in sorted(pathlib.Path(folder).iterdir()):
        if not path.is_dir() or "." not in path.name:
            continue
        bench, crossing = path.name.rsplit(".", 1)
        if crossing not in CROSSINGS:
            continue
        logs = [path / name for name in ("command.log", "run.log") if (path / name).exists()]
        if not logs:
            continue
        stamp = path / "commit.txt"
        if not stamp.exists() or not stamp.read_text().strip():
            raise ValueError(f"{path.name}: no commit.txt, so the run's commit is unknown")
        text = logs[0].read_text()
        table[(bench, crossing)] = (stamp.read_text().strip(), figures(text),
                                    failure(text, bench, logs[0].name == "run.log"))
    return table


def failure(text, bench, deck):
    """Why the run failed, from its log, or None: a deck's first ngspice error or abort, or for any bench the
    log's last line when one of the figures it is judged by is missing."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if deck:
        for line in lines:
            if any(marker in line for marker in DECK_FAILURES):
                return line[:160]
    found = figures(text)
    if not found or any(name not in found for name in KEYS.get(bench, [])):
        return lines[-1][:160] if lines else "the log is empty"
    return None


def markdown(table):
    lines = [HEADER, "| bench | crossing | commit | run | figures |", "|---|---|---|---|---|"]
    for (bench, crossing), (commit, found, reason) in sorted(table.items(),
                                                     key=lambda item: (item[0][0], CROSSINGS.index(item[0][1]))):
        names = KEYS.get(bench, list(found))
        shown = ", ".join(f"{name} {found[name]:g}" if name in found else f"{name} not printed" for name in names)
        shown = shown if found else "no figure: the run stopped"
        result = "completed" if reason is None else "failed: " + reason.replace("|", "/")
        lines.append(f"| {bench} | {crossing} | {commit} | {result} | {shown} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the folder holding the crossing runs, such as build/bench")
    args = parser.parse_args()
    try:
        print(markdown(runs(args.folder)), end="")
    except (OSError, ValueError) as error:
        sys.exit(f"crossings_table: {error}")


if __name__ == "__main__":
    main()
