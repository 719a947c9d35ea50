#!/usr/bin/env python3
"""lift_control through the stock OpenROAD flow on ihp-sg13g2, and its violations and slack."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "lift_control"
PLATFORM = "ihp-sg13g2"
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lift_control.sdc"
NUM_CORES = 2


class FlowError(Exception):
    pass


def stage_dir(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


# report parsing

def route_violations(drc_report, route_log):
    """Routing violations left by the detailed router, from its report and its log, which must agree."""
    if drc_report is None:
        raise FlowError("no routing DRC report")
    if route_log is None:
        raise FlowError("no detailed routing log")
    in_report = len(re.findall(r"^violation type:", drc_report, re.M))
    if drc_report.strip() and in_report == 0:
        raise FlowError("routing DRC report holds no violation entries that can be read")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("detailed routing log has no final violation count")
    in_log = int(counts[-1])
    if in_log != in_report:
        raise FlowError(f"routing log counts {in_log} violations, its report {in_report}")
    return in_log


def antenna_violations(route_log, antenna_report):
    """Nets that break the antenna rule at the router's last check."""
    if antenna_report is None:
        raise FlowError("no antenna report")
    if route_log is None:
        raise FlowError("no detailed routing log")
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", route_log)
    if not nets or not pins:
        raise FlowError("detailed routing log has no antenna check")
    found = int(nets[-1])
    if (found == 0) != (int(pins[-1]) == 0):
        raise FlowError("antenna check counts violating nets and pins that disagree")
    if found and not antenna_report.strip():
        raise FlowError(f"antenna check found {found} violations but its report is empty")
    return found


def worst_slack(sta_report, check):
    """Worst slack of one check (max or min) read from OpenSTA's endpoint tables and its own summary.

    The two must agree, so that a table that failed to parse cannot pass for a smaller one.
    """
    if sta_report is None:
        raise FlowError("no timing report")
    section = between(sta_report, f"endpoints {check} begin", f"endpoints {check} end")
    slacks = []
    for line in section.splitlines():
        line = line.strip()
        if not line or line.startswith(("max_delay", "min_delay", "Endpoint", "Required", "---")):
            continue
        match = re.match(r"^\S.*?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$", line)
        if not match:
            raise FlowError(f"unreadable endpoint line: {line}")
        slack = float(match.group(3))
        if (slack < 0) != (match.group(4) == "VIOLATED"):
            raise FlowError(f"slack and verdict disagree: {line}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"no {check} endpoints in the timing report")
    summary = re.findall(rf"^worst slack {check} (\S+)$", sta_report, re.M)
    if len(summary) != 1:
        raise FlowError(f"timing report has {len(summary)} worst {check} slack lines")
    try:
        overall = float(summary[0])
    except ValueError:
        raise FlowError(f"worst {check} slack is not a number: {summary[0]}") from None
    worst = min(slacks)
    if abs(worst - overall) > 0.0015:
        raise FlowError(f"worst {check} slack {overall} differs from the endpoints' {worst}")
    return worst


def check_clean(sta_report, name):
    """A section that OpenSTA leaves empty when nothing is wrong (check_setup, electrical violators)."""
    if sta_report is None:
        raise FlowError("no timing report")
    section = between(sta_report, f"{name} begin", f"{name} end").strip()
    if section:
        raise FlowError(f"{name} is not clean:\n{section}")


def between(text, start, end):
    lines = text.splitlines()
    try:
        first = lines.index(start)
        last = lines.index(end, first)
    except ValueError:
        raise FlowError(f"timing report has no section '{start}' to '{end}'") from None
    return "\n".join(lines[first + 1:last])


def read(path):
    return path.read_text() if path.is_file() else None


# flow and timing runs

def make(*arguments, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={NUM_CORES}", *arguments]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(arguments)} failed, see {log}")
    return Path(log).read_text()


def liberty(corner):
    text = make("--eval", f"liberty: ; @echo LIBERTY $({corner.upper()}_LIB_FILES)", "liberty",
                log=WORK / f"liberty_{corner}.log")
    files = re.findall(r"^LIBERTY (.+)$", text, re.M)
    if len(files) != 1 or not files[0].split():
        raise FlowError(f"the flow gives no {corner} Liberty files")
    paths = files[0].split()
    for path in paths:
        if not Path(path).is_file():
            raise FlowError(f"missing Liberty file {path}")
    return paths


STA_SCRIPT = """\
{read_liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
puts "electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical end"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "endpoints max begin"
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -format end -digits 3
puts "endpoints max end"
puts "endpoints min begin"
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -format end -digits 3
puts "endpoints min end"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""


def timing(corner):
    """One OpenSTA run with only this corner's Liberty loaded, on the routed netlist and its SPEF."""
    results = stage_dir("results")
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    sta = shutil.which("sta")
    if sta is None:
        raise FlowError("OpenSTA (sta) is not on PATH")
    folder = WORK / "sta"
    folder.mkdir(exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        read_liberty="\n".join(f"read_liberty {path}" for path in liberty(corner)),
        netlist=netlist, design=DESIGN, sdc=SDC, spef=spef))
    report = folder / f"{corner}.rpt"
    with open(report, "w") as out:
        result = subprocess.run([sta, "-no_splash", "-exit", str(script)], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = report.read_text()
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        raise FlowError(f"OpenSTA failed at {corner}, see {report}")
    check_clean(text, "check_setup")
    check_clean(text, "electrical")
    return text


def run_flow():
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / kind / PLATFORM / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    make("finish", log=WORK / "flow.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reuse", action="store_true", help="time the results of the last run again")
    options = parser.parse_args(argv)
    try:
        if not options.reuse:
            run_flow()
        reports, logs = stage_dir("reports"), stage_dir("logs")
        route_log = read(logs / "5_2_route.log")
        violations = (route_violations(read(reports / "5_route_drc.rpt"), route_log)
                      + antenna_violations(route_log, read(reports / "drt_antennas.log")))
        setup = worst_slack(timing("slow"), "max")
        hold = worst_slack(timing("fast"), "min")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        for corner in ("slow", "fast"):
            shutil.copy(WORK / "sta" / f"{corner}.rpt", Path(folder, f"sta_{corner}.rpt"))

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
