"""Search logic testbench"""

import json
import os

import cocotb
from cocotb.triggers import FallingEdge, Timer

from benches import logic_cases

PERIOD_NS = 2000


def read(signal):
    """A signal's value, or None while any bit is unknown."""
    try:
        return int(signal.value)
    except ValueError:
        return None


async def run_case(dut, case, data):
    """The RTL's record of a case, one entry a tick boundary."""
    scenario = logic_cases.Scenario(case, data)
    record = logic_cases.Record()

    # Reset, then step on falling edges; en for a boundary is set one clock ahead
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.amp_hi.value = 0
    dut.wait_ticks.value = case["wait_ticks"]
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await Timer(63 * PERIOD_NS, "ns")
    dut.en.value = int(scenario.enabled(0))
    await Timer(PERIOD_NS, "ns")

    for tick in range(case["ticks"]):
        code, done = read(dut.bias), read(dut.done)
        record.add(code, done, int(scenario.enabled(tick)),
                   scenario.envelope.amplitude, int(scenario.raw))
        dut.amp_hi.value = int(scenario.driven(tick))
        scenario.advance(tick + 1, code if code is not None else 0)
        await Timer(63 * PERIOD_NS, "ns")
        dut.en.value = int(scenario.enabled(tick + 1))
        await Timer(PERIOD_NS, "ns")
    return record


@cocotb.test()
async def search_cases(dut):
    data = logic_cases.load(os.environ.get("LOGIC_CASES", logic_cases.CASES))
    if abs(1e9 / data["clock_hz"] - PERIOD_NS) > 1e-6:
        raise ValueError("the cases' clock does not match the %d ns testbench clock" % PERIOD_NS)

    results = {}
    for case in data["case"]:
        name = case["name"]
        dut._log.info("case %s: %d ticks", name, case["ticks"])
        expected = logic_cases.run_model(case, data)
        actual = await run_case(dut, case, data)
        results[name] = logic_cases.check(case, expected, actual)
        for check, passed, detail in results[name]:
            dut._log.info("  %s %s: %s", "pass" if passed else "FAIL", check, detail)

    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)
