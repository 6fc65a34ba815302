"""Kit-cell netlist writer: port order, supplies, buses and refusals."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist_to_spice.py"
CASE = ROOT / "tests" / "cases" / "two_cells.json"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def run(netlist, tmp_path, top="pair"):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(KIT), top, str(out)],
                            capture_output=True, text=True)
    return result, out


def test_ports_and_cells(tmp_path):
    result, out = run(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[1] == ".subckt pair a y0 y1 vdd vss"
    cells = {line.split()[-1]: line.split()[1:-1] for line in lines if line.startswith("x")}
    # the kit orders inv_2 as A VGND VNB VPB VPWR Y and nand2_1 as A B VGND VNB VPB VPWR Y
    assert cells["sky130_fd_sc_hd__inv_2"] == ["a", "vss", "vss", "vdd", "vdd", "n5"]
    assert cells["sky130_fd_sc_hd__buf_2"] == ["n5", "vss", "vss", "vdd", "vdd", "y0"]
    assert cells["sky130_fd_sc_hd__nand2_1"] == ["a", "n5", "vss", "vss", "vdd", "vdd", "y1"]


def test_shared_output_ports_refused(tmp_path):
    design = json.loads(CASE.read_text())
    design["modules"]["pair"]["ports"]["y"]["bits"] = [3, 3]
    bad = tmp_path / "shared.json"
    bad.write_text(json.dumps(design))
    result, out = run(bad, tmp_path)
    assert result.returncode != 0
    assert not out.exists()


def test_unknown_cell_refused(tmp_path):
    design = json.loads(CASE.read_text())
    design["modules"]["pair"]["cells"]["u_buf"]["type"] = "nokit_buf"
    bad = tmp_path / "unknown.json"
    bad.write_text(json.dumps(design))
    result, _ = run(bad, tmp_path)
    assert result.returncode != 0


def test_garbled_netlist_refused(tmp_path):
    bad = tmp_path / "garbled.json"
    bad.write_text('{"modules": {"pair": ')
    result, _ = run(bad, tmp_path)
    assert result.returncode != 0
