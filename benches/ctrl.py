"""ctrl: the controller's self-checking bench on the real-number model and its reset test, in Icarus."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/ctrl"
# the model bench takes about a minute; a hang must not pass for a slow run
TIMEOUT_S = 600

BENCHES = {
    "ctrl_tb": (["tb/ctrl_tb.sv", "tb/slot_clock.sv", "model/tyrgate_model.sv", "rtl/ctrl.sv"], ["errors", "checked"]),
    "ctrl_reset_tb": (["tb/ctrl_reset_tb.sv", "rtl/ctrl.sv"], ["unknowns"]),
}


class BenchError(Exception):
    pass


def run(command, log):
    try:
        done = subprocess.run(command, cwd=OUT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s")
    except OSError as error:
        raise BenchError(f"{command[0]} could not run: {error}")
    with open(log, "a") as file:
        file.write(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def figures(top, sources, names):
    log = OUT / f"{top}.log"
    log.unlink(missing_ok=True)
    vvp = OUT / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(vvp)] + [str(ROOT / source) for source in sources], log)
    output = run(["vvp", "-n", str(vvp)], log)
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) not in names:
            # left in the log: only the figures read here are printed as figures
            continue
        if match:
            if match.group(1) in found:
                raise BenchError(f"{top} printed {match.group(1)} twice; see {log}")
            if not re.fullmatch(r"\d+", match.group(2)):
                raise BenchError(f"{top} printed {match.group(1)} as '{match.group(2)}'; see {log}")
            found[match.group(1)] = int(match.group(2))
        elif "$finish called" not in line:
            print(line)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{top} printed no {', '.join(missing)}; see {log}")
    return found


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    results = {}
    for top, (sources, names) in BENCHES.items():
        results.update(figures(top, sources, names))
    for name in ("errors", "checked", "unknowns"):
        print(f"{name} = {results[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"ctrl: {error}")
