"""The command benches' shared runner: the run's settings from signoff, and one transient deck
through ngspice into wrdata columns, read back by measure.load_wrdata."""

import os
import pathlib
import subprocess
import sys

import numpy as np

import measure

ROOT = pathlib.Path.cwd()
RUN = pathlib.Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])

STEP = "2p"  # the specification's largest time step
NOISE_SEED = 1
# rshunt: the trim capacitors of pulse_gen hang on transmission gates, and a switched-off one is held
# only by leakage, which at slow_cold is too small for the operating point to converge (it failed
# there). 10 Gohm to ground, 0.1 nA at 1 V against microampere bias currents, stands in for it.
OPTIONS = ".options method=gear reltol=1e-4 rshunt=1e10 klu"


# the outputs' off-chip loads: 50 ohm a side, AC-coupled
LOAD = "cop outp op_load 10p\nrop op_load 0 50\ncon outn on_load 10p\nron on_load 0 50\n"
# the core as the buffers' load while the VCO alone runs: gates and q held low, qb high
HELD_OFF_CORE = "xcore vdd vss bp bn core_off core_off core_off vdd vsw vbd outp outn core\nrcoff core_off 0 100\n" + LOAD


def includes(levels):
    """The kit's models, signoff's cells, then the levels and wire loads the deck needs."""
    return f".include {HEADER}\n.include {NETLIST}\n" + "".join(f".include {ROOT / path}\n" for path in levels)


def tank_noise(plus, minus, stop_ns):
    """The seeded tank noise estimate as a unit PWL through a transconductance (benches/tank_noise.sp).
    trrandom puts a breakpoint every 10 ps for the whole run, which cost a 184 ns record about
    70,000 of its 162,000 time points; this source ends at stop_ns, after start-up, and is quiet after."""
    count = int(round(stop_ns * 100))  # one value each tank_noise_step of 10 ps
    values = np.random.default_rng(NOISE_SEED).standard_normal(count)
    values[0] = values[-1] = 0.0
    points = " ".join(f"{k * 10}p {value:.4f}" for k, value in enumerate(values))
    return (f"vnoise noise_unit 0 pwl({points})\n"
            f"gtank {plus} {minus} noise_unit 0 {{tank_noise_rms*noise_scale}}\n")


def transient(bench, name, body, stop_ns, save, lets, step=STEP, after=()):
    """Run body for stop_ns at the given largest step; return time and the columns named by lets.
    after: control lines run once the columns are written (their output is in the run's log).
    A failed operating point fails the bench: a transient started from a guessed state would
    leave the bias capacitors far from their levels (doc/failures.md)."""
    deck = RUN / f"{name}.sp"
    data = RUN / f"{name}.txt"
    log = RUN / f"{name}.log"
    # an XSPICE device (the controller's bridges) makes ngspice cut trtol from 7 to 1 unless xtrtol is
    # set; that cost the record a fifth more time points than the all-analog runs at the same step
    control = "\n".join([
        ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(save), f"tran {step} {stop_ns:.3f}n 0 {step}",
        *[f"let {left} = {right}" for left, right in lets.items()],
        f"wrdata {data} {' '.join(lets)}", "rusage all", *after, "quit", ".endc"])
    deck.write_text(f"* {bench} {name}\n{OPTIONS}\n{body}{control}\n.end\n")
    data.unlink(missing_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=RUN, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace").lower()
    if done.returncode or "simulation(s) aborted" in output or "operating point could not" in output or not data.exists():
        sys.exit(f"{bench}: ngspice failed in {name}; see {log}")
    return measure.load_wrdata(data, list(lets))
