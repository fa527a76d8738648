import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bias  # noqa: E402
from common import BenchError  # noqa: E402

SCHEMATIC = (ROOT / "spice" / "lna_bias.spice").read_text()

# an extracted netlist's order of terminals is its own, so a source may come first
EXTRACTED = """.subckt lna_bias iref vb det vaux bias_on boost sel_det lin_on lin_code0 lin_code1 lin_code2 vdd vss
X0 vss iref vbm vss sky130_fd_pr__nfet_01v8 ad=1.1 pd=8.5 as=1.1 ps=8.5 w=4 l=0.5
X1 vbm iref vss vss sky130_fd_pr__nfet_01v8 ad=1.1 pd=8.5 as=1.1 ps=8.5 w=4 l=0.5
X2 vdd vbm vb vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.6 as=0.7 ps=5.6 w=5 l=0.35
X3 vbm vbm vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.6 as=0.7 ps=5.6 w=5 l=0.35
X4 axm axm vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.6 as=0.7 ps=5.6 w=5 l=0.35
X5 vdd lin_off cs vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.6 as=0.7 ps=5.6 w=5 l=0.35
X6 lin_en lin_off vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.35
C0 vbm vss 20.0f
.ends
"""


def devices(text):
    return {line.split()[0].lower(): line.split()[1:5] for line in text.splitlines()
            if line[:1].lower() == "x"}


def test_schematic_loop_and_meters():
    found = devices(bias.bias_copy(SCHEMATIC, "vb"))
    assert found["xvbs"] == ["vbm", "iref_probe", "vss", "vss"]
    assert found["xvbk"] == ["vb", "vb", "vss", "vss"]
    assert found["xvbd"] == ["vbm", "vbm", "vdd_vb", "vdd"]
    assert found["xvbo"] == ["vb", "vbm", "vdd_vb", "vdd"]
    assert found["xaxo"] == ["vaux", "axm", "vdd_vaux", "vdd"]
    assert found["xcen"] == ["cs", "lin_off", "vdd_copy", "vdd"]
    # the inverter shares xcen's gate but not its drain, so it keeps its supply
    assert found["xleni1p"] == ["lin_en", "lin_off", "vdd", "vdd"]
    assert found["xaxs"] == ["axm", "xdrain", "vss", "vss"]


def test_schematic_vaux_loop():
    found = devices(bias.bias_copy(SCHEMATIC, "vaux"))
    assert found["xaxs"] == ["axm", "xdrain_probe", "vss", "vss"]
    assert found["xvbs"] == ["vbm", "iref", "vss", "vss"]


def test_extracted_order_of_terminals():
    found = devices(bias.bias_copy(EXTRACTED, "vb"))
    assert found["x0"] == ["vss", "iref_probe", "vbm", "vss"]
    assert found["x1"] == ["vbm", "iref_probe", "vss", "vss"]
    assert found["x2"] == ["vdd_vb", "vbm", "vb", "vdd"]
    assert found["x3"] == ["vbm", "vbm", "vdd_vb", "vdd"]
    assert found["x4"] == ["axm", "axm", "vdd_vaux", "vdd"]
    assert found["x5"] == ["vdd_copy", "lin_off", "cs", "vdd"]
    assert found["x6"] == ["lin_en", "lin_off", "vdd", "vdd"]


def test_missing_sense_device_fails():
    broken = EXTRACTED.replace("X0 vss iref vbm", "X0 vss vb vbm").replace("X1 vbm iref vss", "X1 vbm vb vss")
    with pytest.raises(BenchError, match="no nfet with its gate on iref and a source or drain on vbm"):
        bias.bias_copy(broken, "vb")


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError, match="0 subcircuits lna_bias"):
        bias.bias_copy(EXTRACTED.replace("lna_bias", "lna_other"), None)
