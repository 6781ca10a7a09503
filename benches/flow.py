"""flow: the controller through the kit's stock OpenROAD flow, timed again one corner at a time."""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path.cwd()
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# OpenSTA's slack where nothing is timed
UNTIMED = 1e29
STEP_MINUTES = 10


class Failed(Exception):
    pass


def work_home():
    run = os.environ.get("SIGNOFF_DIR")
    return (pathlib.Path(run) / "flow" if run else ROOT / "build" / "flow").resolve()


def run_logged(command, log, minutes, **options):
    """Runs a command with its output in log; a failure or a time-out raises, with the log's tail."""
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=minutes * 60, **options)
        except subprocess.TimeoutExpired:
            raise Failed(f"{command[0]} timed out after {minutes} min; see {log}")
    if done.returncode != 0:
        tail = "".join(open(log, errors="replace").readlines()[-20:])
        raise Failed(f"{' '.join(map(str, command))} exited {done.returncode}; see {log}\n{tail}")


def last_number(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise Failed(f"no {what} found")
    return int(found[-1])


def violations(place):
    """Detailed-route and antenna violations after detailed route, the log held to its report and metrics."""
    log = place["logs"] / "5_2_route.log"
    if not log.is_file():
        raise Failed(f"missing {log}")
    text = log.read_text(errors="replace")
    drc = last_number(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", f"violation count in {log}")
    # check_antennas runs last, after any antenna repair and rerouting
    antenna = last_number(text, r"\[INFO ANT-0002\] Found (\d+) net violations", f"antenna check in {log}")

    report = place["reports"] / "5_route_drc.rpt"
    if not report.is_file():
        raise Failed(f"missing {report}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.MULTILINE))
    metrics = read_json(place["logs"] / "5_2_route.json")
    recorded = (metrics.get("detailedroute__route__drc_errors"), metrics.get("detailedroute__antenna__violating__nets"))
    if listed != drc or recorded != (drc, antenna):
        raise Failed(f"route counts disagree: log {drc} and {antenna}, {report.name} {listed}, metrics {recorded}")
    return drc + antenna


def read_json(path):
    if not path.is_file():
        raise Failed(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise Failed(f"unreadable {path}: {error}")


def power_uw(report):
    """The flow's report_power total at each corner, in uW."""
    if not report.is_file():
        raise Failed(f"missing {report}")
    text = report.read_text(errors="replace")
    section = text.partition("finish report_power\n")[2].partition("\n=====")[0]
    found, corner = {}, None
    for line in section.splitlines():
        if match := re.match(r"Corner: (\w+)$", line):
            corner = match.group(1)
        elif (match := re.match(r"Total(?:\s+\S+){3}\s+(\S+)\s+100\.0%$", line)) and corner:
            found[corner] = float(match.group(1)) * 1e6
            corner = None
    if set(found) != set(CORNERS):
        raise Failed(f"report_power per corner not found in {report} (only {sorted(found)})")
    return found


def slacks(place, corner, liberty):
    """Worst setup and hold slack on the final database, with one corner's Liberty alone."""
    if not liberty.is_file():
        raise Failed(f"missing {liberty}")
    odb, spef = place["results"] / "6_final.odb", place["results"] / "6_final.spef"
    for needed in (odb, spef):
        if not needed.is_file():
            raise Failed(f"missing {needed}")
    script = place["work"] / f"sta_{corner}.tcl"
    log = place["work"] / f"sta_{corner}.log"
    # the flow's own OpenRCX extraction (6_final.spef), one set of nominal rules for both corners;
    # a driver with no net at all (the tree's dummy loads) has nothing to annotate
    script.write_text(f"""\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {SDC}
read_spef {spef}
sta::with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set missing 0
set listed 0
foreach line [split $annotation "\\n"] {{
  if {{[regexp {{^ (\\S+)$}} $line -> pin]}} {{
    incr listed
    set iterm [[ord::get_db_block] findITerm $pin]
    if {{$iterm eq "NULL" || [$iterm getNet] ne "NULL"}} {{
      puts "unannotated driver $pin"
      incr missing
    }}
  }}
}}
regexp {{Found (\\d+) unannotated drivers}} $annotation -> whole
regexp {{Found (\\d+) partially unannotated drivers}} $annotation -> partial
if {{$listed != $whole + $partial}} {{
  error "annotation report unread"
}}
puts "unannotated drivers $missing"
sta::with_output_to_variable setup_check {{ check_setup -verbose }}
foreach line [split [string trim $setup_check] "\\n"] {{
  puts "check_setup: $line"
}}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "worst setup slack [format %.4f [sta::worst_slack -max]]"
puts "worst hold slack [format %.4f [sta::worst_slack -min]]"
""")
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, STEP_MINUTES)
    text = log.read_text(errors="replace")
    if re.search(r"^\[(ERROR|WARNING) |^Error", text, re.MULTILINE):
        raise Failed(f"an error or a warning in {log}")
    if not re.search(r"^unannotated drivers 0$", text, re.MULTILINE):
        raise Failed(f"nets without parasitics, or no annotation report, in {log}")
    if re.search(r"^check_setup: ", text, re.MULTILINE):
        raise Failed(f"check_setup is not clean in {log}")
    setup = re.search(r"^worst setup slack (\S+)$", text, re.MULTILINE)
    hold = re.search(r"^worst hold slack (\S+)$", text, re.MULTILINE)
    if not setup or not hold:
        raise Failed(f"no worst slack in {log}")
    setup, hold = float(setup.group(1)), float(hold.group(1))
    if abs(setup) > UNTIMED or abs(hold) > UNTIMED:
        raise Failed(f"nothing timed at the {corner} corner; see {log}")
    return setup, hold


def main():
    if not (ROOT / "rtl" / "ctrl.sv").is_file() or not SDC.is_file():
        raise Failed("run from the project's root")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise Failed(f"missing tool: {tool}")
    work = work_home()
    # a run folder of its own: no stage of an earlier run is taken over
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run_logged(["make", "--no-print-directory", "flow", f"FLOW_WORK={work}"], work / "flow.log", 30, cwd=ROOT)

    place = {"work": work}
    for kind in ("logs", "reports", "results"):
        place[kind] = work / kind / "ihp-sg13g2" / "ctrl" / "base"

    figures = {"violations": violations(place)}
    for corner, liberty in CORNERS.items():
        figures[f"setup_{corner}_ns"], figures[f"hold_{corner}_ns"] = slacks(place, corner, liberty)

    final = read_json(place["logs"] / "6_report.json")
    try:
        figures["cells"] = int(final["finish__design__instance__count__stdcell"])
        figures["area_um2"] = float(final["finish__design__instance__area__stdcell"])
    except (KeyError, TypeError, ValueError) as error:
        raise Failed(f"no cell count or area in 6_report.json: {error}")
    # the flow's report_power at its default activity, quoted at the fast corner, the higher of its two
    figures["power_uw"] = power_uw(place["reports"] / "6_finish.rpt")["fast"]

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except Failed as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
