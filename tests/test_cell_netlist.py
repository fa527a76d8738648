import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def generate(tmp_path, config="cells_listed.toml", netlist="cells_routed.v"):
    output = tmp_path / "cells.spice"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "cell_netlist.py"), str(CASES / netlist),
                             str(CASES / "kit_cells.spice"), str(CASES / config), str(output)],
                            capture_output=True, text=True, cwd="/")
    return result, output


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_subcircuit(tmp_path):
    result, output = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert (".subckt wake_seq_cells VDD VSS clk en tsel_1_ tsel_0_ lin lin_trim_2_ lin_trim_1_ lin_trim_0_ "
            "boost fc sel_det sel_vb ready lin_on lin_code_2_ lin_code_1_ lin_code_0_\n") in text
    cells = instances(text)

    # fill has no devices and is left out, the tap stays
    assert "xFILLER_0_1" not in cells
    assert cells["xTAP_TAPCELL_ROW_0_0"] == ["VSS", "VDD", "sky130_fd_sc_hd__tapvpwrvgnd_1"]

    # pins in the kit's order, with bias_on taken as en and mute as fc
    assert cells["xclock_gate"] == ["clk", "en", "VSS", "VSS", "VDD", "VDD", "gated_clk",
                                    "sky130_fd_sc_hd__or2b_1"]
    assert cells["xsync_0___DFF_PN0_"][:3] == ["gated_clk", "net", "en"]
    assert cells["x_10_"][:2] == ["tsel_1_", "fc"]
    assert cells["xlin_code_1___DLATCH_N_"] == ["lin_trim_1_", "en", "VSS", "VSS", "VDD", "VDD", "lin_code_1_",
                                               "sky130_fd_sc_hd__dlxtn_1"]

    # conb_1's unused LO gets a node of its own
    assert cells["xsync_0___DFF_PN0__1"][4:6] == ["net", "sync_0___DFF_PN0__1_LO_open"]


def test_cell_without_extracted_entry_fails(tmp_path):
    result, output = generate(tmp_path, config="cells_nor2_unlisted.toml")
    assert result.returncode == 1
    assert "sky130_fd_sc_hd__nor2_1 has no [[cell]] entry" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("netlist", ["missing.v", "route_clean.json"])
def test_missing_or_garbled_netlist_fails(tmp_path, netlist):
    result, output = generate(tmp_path, netlist=netlist)
    assert result.returncode == 1
    assert "error:" in result.stderr
    assert not output.exists()
