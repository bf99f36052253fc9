import pytest

from benches import logic, logic_cases

CASE = {"name": "demo", "corner": "tt", "rm": 60, "wait_ticks": 2, "ticks": 6}


def record(codes, dones=None, enable=None, amplitude=None, raw=None):
    size = len(codes)
    result = logic_cases.Record()
    for index in range(size):
        result.add(codes[index],
                   (dones or [0] * size)[index],
                   (enable or [1] * size)[index],
                   (amplitude or [0.1] * size)[index],
                   (raw or [1] * size)[index])
    return result


def failed(results):
    return sorted(name for name, passed, _ in results if not passed)


def test_first_difference():
    assert logic_cases.first_difference([1, 2, 3], [1, 2, 3]) is None
    assert logic_cases.first_difference([1, 2, 3], [1, 5, 3]) == 1
    assert logic_cases.first_difference([1, 2, 3], [1, 2]) == 2
    assert logic_cases.first_difference([1, 2], [1, 2, 3]) == 2


def test_equal_records_pass_every_check():
    model = record([0, 31, 31, 16, 16, 8], enable=[0, 1, 1, 1, 1, 1])
    assert failed(logic_cases.check(CASE, model, model)) == []


def test_changed_code_fails_with_its_tick():
    model = record([0, 31, 31, 16, 16, 8], enable=[0, 1, 1, 1, 1, 1])
    rtl = record([0, 31, 31, 16, 24, 8], enable=[0, 1, 1, 1, 1, 1])
    results = logic_cases.check(CASE, model, rtl)
    assert failed(results) == ["code_sequence"]
    assert [detail for name, _, detail in results if name == "code_sequence"] == \
        ["tick 4: model 16, RTL 24"]
    assert failed(logic_cases.check(CASE, rtl, model)) == ["code_sequence"]


def test_unknown_output_fails():
    model = record([0, 31, 31])
    rtl = record([0, 31, None])
    assert "code_sequence" in failed(logic_cases.check(CASE, model, rtl))


def test_code_zero_while_enabled_fails():
    rtl = record([0, 31, 0, 16], enable=[0, 1, 1, 1])
    assert "never_code_zero" in failed(logic_cases.check(CASE, rtl, rtl))


def test_disable_must_clear_bias_and_done():
    cleared = record([31, 12, 0, 0], dones=[0, 1, 0, 0], enable=[1, 1, 0, 0])
    assert failed(logic_cases.check(CASE, cleared, cleared)) == []
    late = record([31, 12, 12, 0], dones=[0, 1, 1, 0], enable=[1, 1, 0, 0])
    assert "disable_clears" in failed(logic_cases.check(CASE, late, late))


def test_floor_and_ceiling_after_done():
    case = dict(CASE, floor_mv=70, ceiling_mv=150)
    def run(amplitude):
        rtl = record([31, 31, 16, 12, 12, 12], dones=[0, 0, 0, 1, 1, 1],
                     amplitude=amplitude, raw=[0, 1, 1, 1, 1, 1])
        return failed(logic_cases.check(case, rtl, rtl))
    # the dip before done belongs to the search, not to tracking
    assert run([0.001, 0.2, 0.06, 0.08, 0.075, 0.085]) == []
    assert run([0.001, 0.2, 0.09, 0.08, 0.065, 0.085]) == ["floor"]
    assert run([0.001, 0.2, 0.09, 0.08, 0.075, 0.16]) == ["ceiling"]


def test_floor_without_done_fails():
    case = dict(CASE, floor_mv=70)
    rtl = record([31, 31, 16])
    assert failed(logic_cases.check(case, rtl, rtl)) == ["floor"]


def test_result_and_trial_length():
    case = dict(CASE, result=11, trial_ticks=2)
    rtl = record([31, 16, 16, 8, 11, 11], dones=[0, 0, 0, 0, 1, 1])
    assert failed(logic_cases.check(case, rtl, rtl)) == []
    case = dict(CASE, result=12, trial_ticks=3)
    assert failed(logic_cases.check(case, rtl, rtl)) == ["result", "trial_ticks"]


def test_schedules():
    assert logic_cases.schedule([[2, 1], [5, 0]], 1, 0) == 0
    assert logic_cases.schedule([[2, 1], [5, 0]], 3, 0) == 1
    assert logic_cases.schedule([[2, 1], [5, 0]], 5, 0) == 0
    assert logic_cases.ramp([[10, 105], [20, -40]], 0, 27) == 105
    assert logic_cases.ramp([[10, 105], [20, -40]], 15, 27) == pytest.approx(32.5)
    assert logic_cases.ramp([[10, 105], [20, -40]], 30, 27) == -40
    assert logic_cases.ramp([], 30, 27) == 27


def test_case_file_loads_and_refuses_missing_keys(tmp_path):
    data = logic_cases.load()
    assert len(data["case"]) >= 15
    broken = tmp_path / "cases.toml"
    broken.write_text('clock_hz = 1e6\n[corner.tt]\ntemp = 27\n')
    with pytest.raises(ValueError):
        logic_cases.load(str(broken))


def test_model_amplitude_scales_with_absolute_temperature():
    data = logic_cases.load()
    case = dict(CASE, ticks=10)
    scenario = logic_cases.Scenario(case, data)
    hot = scenario.rneg(10, 0.1)
    scenario.temperature = -40
    cold = scenario.rneg(10, 0.1 * 233.15 / 300.15)
    assert cold == pytest.approx(hot, rel=1e-3)


def test_parse_reset():
    text = "reset with en 0\nreset test: 120 samples\nreset_unknowns = 3\n"
    assert logic.parse_reset(text) == 3
    with pytest.raises(RuntimeError):
        logic.parse_reset("reset_unknowns = 0\n")
    with pytest.raises(RuntimeError):
        logic.parse_reset("reset test: 120 samples\nreset_unknowns = x\n")
    with pytest.raises(RuntimeError):
        logic.parse_reset("reset test: 0 samples\nreset_unknowns = 0\n")


def test_count_failures_needs_every_case():
    cases = [{"name": "one"}, {"name": "two"}]
    results = {"one": [["code_sequence", True, ""]],
                "two": [["code_sequence", False, "tick 3"], ["done", False, ""]]}
    assert logic.count_failures(results, cases) == 2
    del results["two"]
    with pytest.raises(RuntimeError):
        logic.count_failures(results, cases)


def test_reset_test_counts_a_register_without_reset(tmp_path):
    assert logic.reset_test(str(tmp_path)) == 0
    with open(logic.RTL) as handle:
        text = handle.read()
    broken = text.replace("            done <= 1'b0;\n            count <= 16'd0;\n"
                          "            failing", "            count <= 16'd0;\n            failing", 1)
    assert broken != text
    copy = tmp_path / "xtal_search.sv"
    copy.write_text(broken)
    assert logic.reset_test(str(tmp_path), rtl=str(copy)) > 0
