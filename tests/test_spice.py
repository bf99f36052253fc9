import pytest

from benches import spice


def test_measures_take_the_last_value():
    text = "x = 1\nrneg_code0_ohm = 4.5e2\nnoise\nx = 2\n"
    assert spice.measures(text) == {"x": 2.0, "rneg_code0_ohm": 450.0}
    assert spice.measure(text, "RNEG_CODE0_OHM") == 450.0
    with pytest.raises(spice.SimulationError):
        spice.measure(text, "missing")


def test_log_failures():
    spice.check_log("Warning: something\nall fine\n", 0)
    with pytest.raises(spice.SimulationError):
        spice.check_log("Error: no such vector v(x)\n", 0)
    with pytest.raises(spice.SimulationError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\n", 0)
    with pytest.raises(spice.SimulationError):
        spice.check_log("", 1)


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    table = spice.read_table(path)
    assert list(table["v(a)"]) == [1.0, 2.0]


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 x\n", "time v(a)\n0 1 2\n",
                                  "time v(a)\n0 nan\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.txt")


def test_environment_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment()



def test_read_table_skips_notes(tmp_path):
    path = tmp_path / "noted.txt"
    path.write_text("# generated\ncode value\n# a note\n0 1.5\n1 -2.5\n")
    table = spice.read_table(path)
    assert list(table) == ["code", "value"]
    assert list(table["value"]) == [1.5, -2.5]
