import math

import numpy as np
import pytest

from benches import spice
from benches import trim as bench
from model import trim


def linear_relative(step=2e-6):
    """A table falling by step a code, zero at the mid code."""
    return -step * (np.arange(trim.CODES) - trim.MID_CODE)


def test_count_reads_whole_edges():
    assert trim.counted_frequency(24e6, 24e6, 24e6) == pytest.approx(24e6)
    # 0.4 of an edge is lost, 1 Hz is one count in a 1 s gate
    assert trim.counted_frequency(24e6 + 0.4, 24e6, 24e6) == pytest.approx(24e6)
    # a gate of half the reference cycles doubles the count's step
    assert trim.counted_frequency(24e6 + 1.5, 12e6, 24e6) == pytest.approx(24e6)
    assert trim.counted_frequency(24e6 + 2.5, 12e6, 24e6) == pytest.approx(24e6 + 2)


def test_count_refuses_bad_input():
    for arguments in ((24e6, 0, 24e6), (24e6, 100, 0), (float("nan"), 100, 24e6),
                      (-1.0, 100, 24e6)):
        with pytest.raises(ValueError):
            trim.counted_frequency(*arguments)


def test_fast_part_takes_a_higher_code():
    # 20 ppm fast needs 20 ppm down, ten 2 ppm steps above mid code
    assert trim.pick_code(20e-6, linear_relative()) == 42
    assert trim.pick_code(-20e-6, linear_relative()) == 22
    assert trim.pick_code(0.0, linear_relative()) == 32


def test_code_is_the_nearest():
    assert trim.pick_code(20.9e-6, linear_relative()) == 42
    assert trim.pick_code(21.1e-6, linear_relative()) == 43


def test_out_of_range_takes_the_end_code():
    assert trim.pick_code(500e-6, linear_relative()) == 63
    assert trim.pick_code(-500e-6, linear_relative()) == 0


def test_pick_refuses_a_bad_table():
    table = linear_relative()
    with pytest.raises(ValueError):
        trim.pick_code(0.0, table[:63])
    with pytest.raises(ValueError):
        trim.pick_code(0.0, table[::-1])
    with pytest.raises(ValueError):
        trim.pick_code(0.0, table + 1e-6)
    garbled = table.copy()
    garbled[5] = math.nan
    with pytest.raises(ValueError):
        trim.pick_code(0.0, garbled)
    with pytest.raises(ValueError):
        trim.pick_code(math.nan, table)


def test_relative_table_known_answer():
    pull = 400e-6 - 2e-6 * np.arange(trim.CODES)
    relative = trim.relative_table(pull)
    assert relative[trim.MID_CODE] == 0
    assert relative[0] == pytest.approx(64e-6 / (1 + 336e-6))
    with pytest.raises(ValueError):
        trim.relative_table(pull[:40])


def test_residual_of_an_exact_table():
    series = 24e6 / (1 + 400e-6)
    pull = 400e-6 - 2e-6 * (np.arange(trim.CODES) - trim.MID_CODE)
    table = trim.relative_table(pull)
    code, error, residual = trim.trimmed(series, pull, 10e-6, table, 24e6, 24e6, 24e6)
    assert error == pytest.approx(10e-6, abs=0.05e-6)
    assert code == 37
    assert abs(residual) < 0.05e-6


def test_residual_sign_follows_the_part_not_the_table():
    series = 24e6 / (1 + 400e-6)
    pull = 400e-6 - 2e-6 * (np.arange(trim.CODES) - trim.MID_CODE)
    table = trim.relative_table(pull)

    # the part's own steps are 2.2 ppm where the table says 2 ppm
    part = 400e-6 - 2.2e-6 * (np.arange(trim.CODES) - trim.MID_CODE)
    code, _, residual = trim.trimmed(series, part, 20e-6, table, 24e6, 24e6, 24e6)
    assert code == 42
    assert residual == pytest.approx(-2e-6, abs=0.05e-6)
    code, _, residual = trim.trimmed(series, part, -20e-6, table, 24e6, 24e6, 24e6)
    assert code == 22
    assert residual == pytest.approx(2e-6, abs=0.05e-6)


def write_result(folder, residuals):
    folder.mkdir(parents=True)
    rows = ["offset_ppm error_ppm code residual_ppm"]
    rows += ["%g 0 32 %g" % (offset, value) for offset, value in zip((-30, 0, 30), residuals)]
    (folder / bench.RESULT).write_text("\n".join(rows) + "\n")


def test_summary_takes_the_worst_in_either_order(tmp_path):
    write_result(tmp_path / "tt_sample_1", (0.5, -1.5, 0.2))
    write_result(tmp_path / "tt_sample_2", (0.7, 0.1, 1.1))
    write_result(tmp_path / "slow_sample_1", (0.3, 0.3, 0.9))
    write_result(tmp_path / "slow_sample_2", (-1.2, 0.3, 0.1))
    worst = bench.summary(tmp_path, ["tt", "slow"], 2)
    assert worst["tt"] == {-30: (0.7, 2), 0: (-1.5, 1), 30: (1.1, 2)}
    assert worst["slow"] == {-30: (-1.2, 2), 0: (0.3, 1), 30: (0.9, 1)}


def test_summary_fails_on_a_missing_sample(tmp_path):
    write_result(tmp_path / "tt_sample_1", (0.5, -1.5, 0.2))
    with pytest.raises(spice.SimulationError):
        bench.summary(tmp_path, ["tt"], 2)
    with pytest.raises(spice.SimulationError):
        bench.summary(tmp_path, ["fast"], 1)


def test_summary_fails_on_a_garbled_result(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / bench.RESULT).write_text("offset_ppm error_ppm code residual_ppm\n-30 0 32 x\n")
    with pytest.raises(spice.SimulationError):
        bench.summary(tmp_path, ["tt"], 1)
    (folder / bench.RESULT).write_text("offset_ppm error_ppm code\n-30 0 32\n")
    with pytest.raises(spice.SimulationError):
        bench.summary(tmp_path, ["tt"], 1)
    (folder / bench.RESULT).write_text("offset_ppm error_ppm code residual_ppm\n-30 0 32 0.1\n")
    with pytest.raises(spice.SimulationError):
        bench.summary(tmp_path, ["tt"], 1)


def test_stored_table_reads_back(tmp_path):
    table = bench.read_stored()
    assert table.shape == (trim.CODES,)
    assert table[trim.MID_CODE] == 0
    assert np.all(np.diff(table) < 0)

    text = bench.TABLE.read_text().replace("0.000\n", "zero\n", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text)
    with pytest.raises(spice.SimulationError):
        bench.read_stored(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(bench.TABLE.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(spice.SimulationError):
        bench.read_stored(short)
    with pytest.raises(spice.SimulationError):
        bench.read_stored(tmp_path / "absent.txt")
