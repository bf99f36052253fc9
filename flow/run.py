"""Stock flow run of the search logic"""

import os
import re
import shutil
import subprocess
import sys

CONFIG = "flow/config.mk"
WORK = "build/flow"
STAGES = "ihp-sg13g2/xtal_search/base"
CORNER_LIBS = {
    "SLOW_LIB_FILES": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "FAST_LIB_FILES": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CHECKS = [(corner, check) for corner in ("slow", "fast") for check in ("setup", "hold")]


def log(text):
    print(text, file=sys.stderr, flush=True)


def last_count(pattern, text, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise ValueError("no %s in the report" % what)
    return int(counts[-1])


def parse_violations(route_log):
    """Detailed routing's last violation count plus antenna violations, from the route log."""
    routing = last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                         route_log, "detailed routing violation count")
    nets = last_count(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      route_log, "antenna net count")
    pins = last_count(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$",
                      route_log, "antenna pin count")
    return routing + nets + pins


def parse_slack(text):
    """Worst slack over path groups for each corner and check, from slack.tcl's output."""
    if not re.search(r"^== end$", text, re.MULTILINE):
        raise ValueError("the slack report is cut short")
    parts = re.split(r"^== (slow|fast) (setup|hold)\s*$", text, flags=re.MULTILINE)
    figures = {}
    for corner, check, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        body = body.split("== end")[0]
        lines = [line for line in body.splitlines() if line.strip()]
        if len(lines) < 3 or not lines[0].split() == ["Group", "Slack"] \
                or not set(lines[1]) == {"-"}:
            raise ValueError("no slack table for %s %s" % (corner, check))
        slacks = []
        for line in lines[2:]:
            match = re.fullmatch(r"\s*(\S+)\s+(-?\d+(?:\.\d+)?)\s*", line)
            if not match:
                raise ValueError("unread slack line for %s %s: %r" % (corner, check, line))
            slacks.append(float(match.group(2)))
        figures[(corner, check)] = min(slacks)
    missing = [key for key in CHECKS if key not in figures]
    if missing:
        raise ValueError("no slack for %s" % ", ".join("%s %s" % key for key in missing))
    return figures


def run_flow(flow_home, work):
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    command = ["make", "-C", flow_home, "DESIGN_CONFIG=" + os.path.abspath(CONFIG),
               "WORK_HOME=" + work, "finish"]
    log("flow: " + " ".join(command))
    with open(os.path.join(work, "make.log"), "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError("the flow stopped with exit code %d; see %s/make.log"
                           % (done.returncode, work))


def slack_report(flow_home, work):
    platform = os.path.join(flow_home, "platforms", "ihp-sg13g2")
    environment = dict(os.environ,
                       FLOW_RESULTS=os.path.join(work, "results", STAGES),
                       SEARCH_SDC=os.path.abspath("flow/xtal_search.sdc"))
    for name, path in CORNER_LIBS.items():
        environment[name] = os.path.join(platform, path)
    done = subprocess.run(["openroad", "-exit", "-no_init", "flow/slack.tcl"],
                          env=environment, capture_output=True, text=True)
    with open(os.path.join(work, "slack.log"), "w") as output:
        output.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError("the slack script stopped with exit code %d" % done.returncode)
    return done.stdout


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise RuntimeError("FLOW_HOME must point at the stock flow")
    work = os.path.abspath(WORK)
    run_flow(flow_home, work)

    log("flow: reading the route log")
    with open(os.path.join(work, "logs", STAGES, "5_2_route.log")) as handle:
        violations = parse_violations(handle.read())
    log("flow: timing each corner")
    slack = parse_slack(slack_report(flow_home, work))

    print("violations = %d" % violations)
    for corner, check in CHECKS:
        print("%s_slack_%s_ns = %.4f" % (check, corner, slack[(corner, check)]))


if __name__ == "__main__":
    main()
