"""Where a command bench's simulation time goes: for each transient in a run folder, ngspice's own
count of time points, Newton iterations and CPU seconds (rusage, printed by runner.transient), and
for runs that carry the active gate, the time points per ns in each part of the slot."""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

RUSAGE = {"points": "Accepted timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations",
          "seconds": "Transient analysis time", "load": "Transient load time", "equations": "Circuit Equations"}
# the parts of a slot, from the gate's edges
TURN_OFF_NS = 1.0


def rusage(log):
    """ngspice's rusage figures from a run's log; a missing one is an error."""
    text = log.read_text(errors="replace")
    found = {}
    for name, label in RUSAGE.items():
        match = re.findall(rf"^{label} (?:\(seconds\) )?= ([-+0-9.eE]+)", text, re.M)
        if not match:
            raise measure.MeasureError(f"{log}: no '{label}' line (rusage not run?)")
        found[name] = float(match[-1])
    return found


def slot_parts(time, gate, vdd):
    """Time points per ns while the gate is on, in the ns after each fall, in the rest of the gated-off
    interval and before the first pulse; and each part's length in ns."""
    pulses = measure.gate_edges(time, gate, vdd)
    if not pulses:
        return {}
    part = np.full(len(time), "off", dtype=object)
    part[time < pulses[0][0]] = "lead-in"
    for rise, fall in pulses:
        part[(time >= rise) & (time < fall)] = "gate on"
        part[(time >= fall) & (time < fall + TURN_OFF_NS * 1e-9)] = "turn-off"
    steps = np.diff(time)
    result = {}
    for name in ("lead-in", "gate on", "turn-off", "off"):
        inside = part[:-1] == name
        length = steps[inside].sum() * 1e9
        if length > 0:
            result[name] = (np.count_nonzero(inside) / length, length)
    return result


def main(folder, vdd):
    folder = pathlib.Path(folder)
    logs = sorted(log for log in folder.glob("*.log") if (folder / f"{log.stem}.txt").exists())
    if not logs:
        sys.exit(f"profile: no transient logs with data in {folder}")
    print(f"{'run':<16}{'ns':>8}{'points':>9}{'pts/ns':>8}{'iter/pt':>8}{'cpu s':>8}{'load %':>7}  parts (pts/ns over ns)")
    total = 0.0
    for log in logs:
        figures = rusage(log)
        data = folder / f"{log.stem}.txt"
        header = data.open().readline().split()
        time, columns = measure.load_wrdata(data, header[1:2])
        span = (time[-1] - time[0]) * 1e9
        parts = ""
        if "gate" in header:
            _, gate = measure.load_wrdata(data, ["gate"])
            parts = ", ".join(f"{name} {rate:.0f}/{length:.1f}" for name, (rate, length) in slot_parts(time, gate["gate"], vdd).items())
        total += figures["seconds"]
        print(f"{log.stem:<16}{span:>8.1f}{figures['points']:>9.0f}{figures['points'] / span:>8.0f}"
              f"{figures['iterations'] / figures['points']:>8.2f}{figures['seconds']:>8.1f}"
              f"{100 * figures['load'] / figures['seconds']:>7.0f}  {parts}")
    print(f"total transient CPU: {total:.1f} s")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: profile.py RUN_FOLDER VDD")
    try:
        main(sys.argv[1], float(sys.argv[2]))
    except measure.MeasureError as error:
        sys.exit(f"profile: {error}")
