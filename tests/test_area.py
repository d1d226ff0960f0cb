import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import area  # noqa: E402

BLOCK = """.subckt sample a b vss
* PAIR
XM1 a b vss vss sky130_fd_pr__nfet_01v8 l=2 w=10 nf=2 ad=1 as=1 pd=1 ps=1  * a comment w=99
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=20
XR1 a b vss sky130_fd_pr__res_high_po w=0.35 l=100
XD1 vss a sky130_fd_pr__model__parasitic__diode_ps2dn area=5 perim=9
R1 a b 1k
.ends
"""


def test_block_area_known_answer(tmp_path):
    path = tmp_path / "sample.spice"
    path.write_text(BLOCK)
    mim, other = area.block_area(path)
    assert mim == pytest.approx(200)
    # two 5 um fingers of 2 um gate and three 0.58 um diffusions, and the resistor
    assert other == pytest.approx(10 * (2 + 0.29 * 3) + 35)


def test_missing_size_fails(tmp_path):
    path = tmp_path / "sample.spice"
    path.write_text("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10\n")
    with pytest.raises(ValueError, match="XC1"):
        area.block_area(path)


def test_garbled_size_fails(tmp_path):
    path = tmp_path / "sample.spice"
    path.write_text("XM1 a b c d sky130_fd_pr__nfet_01v8 l=2 w=1O\n")
    with pytest.raises(ValueError, match="XM1"):
        area.block_area(path)


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        area.device_area("sky130_fd_pr__npn_05v5", {})
