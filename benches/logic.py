"""Search logic bench"""

import contextlib
import json
import os
import re
import subprocess
import sys

from cocotb_tools.runner import get_runner

from benches import logic_cases

RTL = "rtl/xtal_search.sv"
TOP = "xtal_search_tb"


def log(text):
    print(text, file=sys.stderr, flush=True)


def parse_reset(text):
    """reset_unknowns from the reset test's output; fails unless the test finished."""
    samples = re.search(r"^reset test: (\d+) samples$", text, re.MULTILINE)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if not samples or not unknowns or int(samples.group(1)) == 0:
        raise RuntimeError("the reset test did not finish")
    return int(unknowns.group(1))


def reset_test(folder, rtl=RTL):
    image = os.path.join(folder, "reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, rtl, "benches/xtal_search_reset.sv"],
                   check=True)
    run = subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True)
    log(run.stdout)
    return parse_reset(run.stdout)


def count_failures(results, cases):
    """Failed checks over every case; fails when a case or its checks are missing."""
    failures = 0
    for case in cases:
        checks = results.get(case["name"])
        if not checks:
            raise RuntimeError("case %s has no results" % case["name"])
        for name, passed, detail in checks:
            if not passed:
                log("FAIL %s %s: %s" % (case["name"], name, detail))
                failures += 1
    return failures


def search_bench(folder, rtl=RTL):
    results_file = os.path.abspath(os.path.join(folder, "logic_results.json"))
    if os.path.exists(results_file):
        os.remove(results_file)
    runner = get_runner("icarus")
    runner.build(sources=[rtl, "benches/xtal_search_tb.sv"], hdl_toplevel=TOP,
                 build_dir=os.path.join(folder, "sim"), always=True)
    runner.test(hdl_toplevel=TOP, test_module="benches.logic_tb",
                build_dir=os.path.join(folder, "sim"), test_dir=os.path.join(folder, "sim"), seed=1,
                extra_env={"LOGIC_RESULTS": results_file,
                           "LOGIC_CASES": os.path.abspath(logic_cases.CASES)})
    if not os.path.exists(results_file):
        raise RuntimeError("the search bench wrote no results")
    with open(results_file) as handle:
        results = json.load(handle)
    return count_failures(results, logic_cases.load()["case"])


@contextlib.contextmanager
def output_to_stderr():
    """Send the simulators' output to stderr, so that stdout holds only figures."""
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def main():
    folder = os.path.join(os.environ.get("SIGNOFF_DIR", "build/logic"), "logic")
    os.makedirs(folder, exist_ok=True)
    with output_to_stderr():
        log("reset test")
        unknowns = reset_test(folder)
        log("search cases")
        failures = search_bench(folder)
    print("failures = %d" % failures)
    print("reset_unknowns = %d" % unknowns)


if __name__ == "__main__":
    main()
