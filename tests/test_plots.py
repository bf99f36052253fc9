import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches import circuit
from model import pierce

OMEGA = 2 * np.pi * circuit.FREQUENCY


def load_plots():
    path = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
    spec = importlib.util.spec_from_file_location("plots", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def plots(tmp_path, monkeypatch):
    module = load_plots()
    monkeypatch.setattr(module, "DOC", tmp_path)
    monkeypatch.setattr(module, "ROOT", tmp_path)
    monkeypatch.setattr(module, "LOCUS", tmp_path / "locus.txt")
    return module


def write_locus(path, codes=31):
    lines = ["trim code re_ohm im_ohm c1_pf c2_pf c3_pf"]
    for trim, c1 in ((0, 5.1), (63, 10.4)):
        centre, radius = pierce.circle(c1 * 1e-12, c1 * 1e-12, 3.2e-12, OMEGA)
        for code in range(1, codes + 1):
            angle = np.pi / 2 + np.pi * code / 32
            lines.append("%d %d %.6g %.6g %g %g 3.2" % (
                trim, code, radius * np.cos(angle), centre.imag + radius * np.sin(angle), c1, c1))
    path.write_text("\n".join(lines) + "\n")


def test_locus_plot_is_drawn_small(plots, tmp_path):
    write_locus(tmp_path / "locus.txt")
    plots.main(["locus"])
    size = (tmp_path / "locus.png").stat().st_size
    assert 1000 < size < 60000


def test_missing_locus_fails(plots, tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        plots.main(["locus"])
    assert not (tmp_path / "locus.png").exists()


def test_short_or_garbled_locus_fails(plots, tmp_path):
    write_locus(tmp_path / "locus.txt", codes=20)
    with pytest.raises(SystemExit, match="rows"):
        plots.main(["locus"])
    text = (tmp_path / "locus.txt").read_text().replace("3.2\n", "nan\n", 1)
    (tmp_path / "locus.txt").write_text(text)
    with pytest.raises(SystemExit):
        plots.main(["locus"])
    (tmp_path / "locus.txt").write_text("trim code re_ohm\n0 1 -20\n")
    with pytest.raises(SystemExit, match="column"):
        plots.main(["locus"])
    assert not (tmp_path / "locus.png").exists()


def test_missing_model_data_fails(plots, tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "NOISE", tmp_path / "noise.txt")
    with pytest.raises(SystemExit, match="missing"):
        plots.main(["noise"])
    (tmp_path / "noise.txt").write_text("offset_hz dbc_hz\n0 -120\n1000 -130\n")
    with pytest.raises(SystemExit, match="positive"):
        plots.main(["noise"])


def test_unknown_plot_fails(plots):
    with pytest.raises(SystemExit, match="unknown"):
        plots.main(["spectrum"])


def write_amplitude(path, rows=3):
    lines = ["code temp_c bias_ua icrit_ua gm_ms model_mv transistor_mv arm_ua"]
    for code in range(5, 5 + rows):
        lines.append("%d 27 %g 20 3 %g %g 400" % (code, 10.0 * code, 19 * code, 18 * code))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_amplitude_plot_needs_three_codes_a_corner(plots, tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "AMPLITUDE", tmp_path / "{corner}" / "amplitude.txt")
    for corner in plots.CORNERS:
        write_amplitude(tmp_path / corner / "amplitude.txt")
    plots.main(["amplitude"])
    assert (tmp_path / "amplitude.png").stat().st_size > 1000
    write_amplitude(tmp_path / "slow" / "amplitude.txt", rows=2)
    with pytest.raises(SystemExit, match="rows"):
        plots.main(["amplitude"])
