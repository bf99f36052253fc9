import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_parallel  # noqa: E402

NETLIST = """.subckt cell A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.1p pd=0.5u as=0.4p ps=3u w=2u l=0.13u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X4 A G VSS VSS sg13_lv_pmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X5 VSS VSS cap_cmim l=7.955u w=7.955u
X6 A VSS cap_cmim l=7.955u w=7.955u
Cw0 A B 1e-15
.ends cell
""".splitlines()


def devices(text):
    return {line.split()[0]: line for line in text if line.startswith("X")}


def parameter(line, name):
    return next(float(field.split("=")[1].rstrip("u").rstrip("p"))
                for field in line.split() if field.startswith(name + "="))


def test_parallel_fingers_merge_in_either_order():
    text, merged, dropped = merge_parallel.merge(NETLIST)
    found = devices(text)
    assert (merged, dropped) == (1, 1)
    assert set(found) == {"X1", "X3", "X4", "X6"}
    first = found["X1"].split()
    assert first[1:5] == ["A", "G", "B", "VSS"]
    assert parameter(found["X1"], "w") == pytest.approx(3e-6)
    assert "ng=2" in found["X1"]
    # X2 runs from B to A, so its source side (0.4p) joins X1's drain side (0.3p)
    assert parameter(found["X1"], "ad") == pytest.approx(0.7e-12)
    assert parameter(found["X1"], "as") == pytest.approx(0.3e-12)
    assert parameter(found["X1"], "pd") == pytest.approx(5e-6)
    assert "Cw0 A B 1e-15" in text


def test_other_lengths_and_models_stay_apart():
    found = devices(merge_parallel.merge(NETLIST)[0])
    assert "l=0.5u" in found["X3"] and "ng=1" in found["X3"]
    assert "sg13_lv_pmos" in found["X4"]


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(["X1 A G B VSS sg13_lv_nmos l=0.13u"])
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(["X1 A G B sg13_lv_nmos w=1u l=0.13u"])
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(["X1 A G B VSS sg13_lv_nmos w=1x l=0.13u"])
    assert merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2


def test_model_switches_come_from_the_schematic():
    schematic = ["XQL1 XOUT XOUT XIN VSS npn13G2 Nx=1 selft=0 $ limiter",
                 "XQ1 XOUT XIN VSS VSS npn13G2 Nx=1"]
    extracted = ["XQL1 XOUT XOUT XIN VSS npn13g2 nx=1", "XQ1 XOUT XIN VSS VSS npn13g2 nx=1",
                 "XQL2 XIN XIN XOUT VSS npn13g2 nx=1"]
    lines, carried = merge_parallel.carry(extracted, schematic)
    assert carried == 1
    assert lines[0].endswith("selft=0")
    assert lines[1:] == extracted[1:]


def test_small_couplings_split_to_ground_and_large_ones_stay():
    lines = ["Cw0 A B 2e-16", "Cw1 A B 6e-16", "Cw2 A VSS 1e-16", "X1 A G B VSS rhigh l=1u w=1u"]
    text, split = merge_parallel.ground_couplings(lines, 5e-16)
    assert split == 1
    assert "Cw0a A VSS 2e-16" in text and "Cw0b B VSS 2e-16" in text
    assert "Cw1 A B 6e-16" in text and "Cw2 A VSS 1e-16" in text
    assert text[-1] == lines[-1]


def test_a_garbled_capacitor_value_fails_the_split():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.ground_couplings(["Cw0 A B two"], 5e-16)
