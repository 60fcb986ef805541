import json
import os
import re
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 10
STA_MINUTES = 5
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Global density rules hold for the whole chip after fill, and a block of 150 um can't meet them alone.
# They are counted apart, as signoff's own drc leaves them out of a block unless asked.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}


class FlowError(Exception):
    pass


def run_logged(command, log, minutes, cwd):
    """Exit code of a command whose output goes to log; on a time-out its whole process group ends."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd, start_new_session=True)
        try:
            return process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran over {minutes} minutes, see {log}")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# FLOW REPORTS
def route_metrics(path):
    """Router DRC errors and antenna violations from the detailed route's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path} has no count {key} (found {value!r})")
        counts[key] = value
    return counts["detailedroute__route__drc_errors"], counts["detailedroute__antenna__violating__nets"]


def router_report_count(path):
    """Markers in the detailed router's DRC report, which is empty when the routing is clean."""
    text = read_text(path)
    markers = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and markers == 0:
        raise FlowError(f"{path} holds text but no marker that can be read")
    return markers


def klayout_markers(path):
    """KLayout DRC markers by rule: (counted, density) from the flow's report database."""
    try:
        database = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} can't be read: {error}")
    items = database.find("items")
    if database.find("categories") is None or items is None:
        raise FlowError(f"{path} has no categories or items")
    counted, density = {}, {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError(f"{path} has a marker with no rule")
        tally = density if rule in DENSITY_RULES else counted
        tally[rule] = tally.get(rule, 0) + 1
    return counted, density


def count_violations(metrics, router_report, drc_database):
    """Router DRC errors, antenna nets and KLayout markers, and apart from them the density markers."""
    router_errors, antenna_nets = route_metrics(metrics)
    markers = router_report_count(router_report)
    if markers != router_errors:
        raise FlowError(f"the router's metrics count {router_errors} errors and its report {markers}")
    counted, density = klayout_markers(drc_database)
    for rule, count in sorted(counted.items()):
        print(f"drc marker: {rule} x{count}")
    return router_errors + antenna_nets + sum(counted.values()), density


# TIMING REPORTS
def worst_slack(text, kind):
    """Worst slack of report_worst_slack -max (setup) or -min (hold), in the report's time unit."""
    found = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"no single worst {kind} slack in the timing report")
    return float(found[0])


def time_unit(text):
    found = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError("no time unit in the timing report")
    return found[0]


def unannotated_drivers(text):
    found = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers\.$", text, re.M)
    if len(found) != 2:
        raise FlowError("the timing report has no parasitic annotation count")
    return sum(int(count) for count in found)


def setup_problems(text):
    """Lines that check_setup printed between its markers; none when the constraints are whole."""
    match = re.search(r"^CHECK_SETUP_BEGIN$(.*?)^CHECK_SETUP_END$", text, re.M | re.S)
    if not match:
        raise FlowError("the timing report has no check_setup section")
    return [line for line in match.group(1).splitlines() if line.strip()]


def read_timing(text):
    """Worst setup and hold slack in ns from one corner's log, once its units, parasitics and constraints hold."""
    unit = time_unit(text)
    if unit != "1ns":
        raise FlowError(f"time unit {unit}, expected 1ns")
    unannotated = unannotated_drivers(text)
    if unannotated:
        raise FlowError(f"{unannotated} drivers without parasitics")
    problems = setup_problems(text)
    if problems:
        raise FlowError(f"check_setup: {'; '.join(problems)}")
    return worst_slack(text, "max"), worst_slack(text, "min")


def derate_pct(sdc_text):
    """Least derate in percent over early and late, cell and net delays, data and clock paths."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate" or "-cell_check" in words:
            continue
        numbers = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(numbers) != 1 or any(word.startswith("[") for word in words):
            raise FlowError(f"can't read the derate line: {line}")
        factor = float(numbers[0])
        delays = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] or ["cell_delay", "net_delay"]
        paths = [kind for kind in ("data", "clock") if f"-{kind}" in words] or ["data", "clock"]
        sides = [side for side in ("early", "late") if f"-{side}" in words] or ["early", "late"]
        for delay in delays:
            for path in paths:
                for side in sides:
                    factors[(delay, path, side)] = factor
    percents = []
    for delay in ("cell_delay", "net_delay"):
        for path in ("data", "clock"):
            for side, sign in (("early", -1), ("late", 1)):
                factor = factors.get((delay, path, side), 1.0)
                percents.append(sign * (factor - 1.0) * 100)
    return round(min(percents), 3)


# TIMING RUN
STA_SCRIPT = """\
read_liberty {library}
read_db {database}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_units
report_parasitic_annotation
write_sdc {readback}
puts CHECK_SETUP_BEGIN
check_setup -verbose
puts CHECK_SETUP_END
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -digits 3 > {paths}.max.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > {paths}.min.rpt
"""


def time_corner(corner, library, results, folder):
    script = folder / f"sta_{corner}.tcl"
    log = folder / f"sta_{corner}.log"
    readback = folder / f"sta_{corner}_readback.sdc"
    script.write_text(STA_SCRIPT.format(
        library=library, database=results / "6_final.odb", sdc=SDC, spef=results / "6_final.spef",
        readback=readback, paths=folder / f"sta_{corner}"))
    for needed in (library, results / "6_final.odb", results / "6_final.spef"):
        if not Path(needed).is_file():
            raise FlowError(f"{needed} is missing")
    returncode = run_logged(["openroad", "-no_init", "-exit", str(script)], log, STA_MINUTES, folder)
    text = read_text(log)
    if returncode != 0 or re.search(r"^(\[ERROR|Error:)", text, re.M):
        raise FlowError(f"openroad failed at the {corner} corner, see {log}")
    try:
        setup, hold = read_timing(text)
    except FlowError as error:
        raise FlowError(f"{corner} corner, {log}: {error}")
    return setup, hold, derate_pct(read_text(readback))


def flow_variable(name, work):
    result = subprocess.run(["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
                             f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"print-{name}"],
                            capture_output=True, text=True, cwd=work, timeout=120)
    found = re.findall(rf"^{name}: (\S+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise FlowError(f"the flow gives no single {name}: {result.stdout}{result.stderr}")
    return found[0]


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")

    # FLOW
    flow_log = work / "flow.log"
    returncode = run_logged(["bash", str(FLOW_SCRIPT), str(work)], flow_log, FLOW_MINUTES, ROOT)
    if returncode != 0:
        tail = "\n".join(read_text(flow_log).splitlines()[-20:])
        raise FlowError(f"the flow failed (exit {returncode}), see {flow_log}:\n{tail}")

    results = Path(flow_variable("RESULTS_DIR", work))
    reports = Path(flow_variable("REPORTS_DIR", work))
    logs = Path(flow_variable("LOG_DIR", work))

    # VIOLATIONS
    violations, density = count_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt",
                                           reports / "6_drc.lyrdb")
    if density:
        print(f"note: {sum(density.values())} markers of global density rules not counted: {', '.join(sorted(density))}")

    # TIMING
    # Parasitics are the flow's OpenRCX extraction (6_final.spef), one nominal corner, read at both.
    slacks, derates = {}, []
    for corner in CORNERS:
        library = flow_variable(f"{corner.upper()}_LIB_FILES", work)
        setup, hold, derate = time_corner(corner, library, results, work)
        slacks[corner] = (setup, hold)
        derates.append(derate)

    print(f"violations = {violations}")
    print(f"derate_pct = {min(derates):g}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    try:
        run(work.resolve())
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
