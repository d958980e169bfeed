import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("block_area", ROOT / "doc" / "block_area.py")
block_area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(block_area)

LEAF = """* leaf with a parameter
.subckt inv a y vdd vss wn=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd=1 ps=1
.ends
"""


def cells(tmp_path, text):
    path = tmp_path / "top.spice"
    path.write_text(LEAF + text)
    return block_area.read_cells([path])


def test_areas_by_hand(tmp_path):
    # nfet 2 x 0.15 with 0.58 + 0.58 of diffusion: 1.46; poly 1.41 x (5.365 + 4.16): 13.43025;
    # MIM 10 x 10; the inverter with wn = 2, twice (m = 2): 2 * (0.3 + 1.16)
    table = cells(tmp_path, """.subckt top a b vdd vss
xm a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr a b vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ a comment with w=99
xi a b vdd vss inv wn=2 m=2
.ends
""")
    assert block_area.area(table, "top") == pytest.approx(1.46 + 13.43025 + 100 + 2 * 1.46)


def test_default_parameter_is_used(tmp_path):
    table = cells(tmp_path, ".subckt top a b vdd vss\nxi a b vdd vss inv\n.ends\n")
    assert block_area.area(table, "top") == pytest.approx(0.15 + 0.58)


@pytest.mark.parametrize("line", [
    "xm a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",          # no diffusion areas
    "xq a b vss sky130_fd_pr__npn_05v5 area=1",                    # a device with no rule
    "xu a b vdd vss nothing",                                      # an unknown subcircuit
    "xi a b vdd vss inv wn={wx}",                                  # an unknown parameter
])
def test_unreadable_block_fails(tmp_path, line):
    table = cells(tmp_path, f".subckt top a b vdd vss\n{line}\n.ends\n")
    with pytest.raises(block_area.AreaError):
        block_area.area(table, "top")


def test_continuation_line_fails(tmp_path):
    with pytest.raises(block_area.AreaError):
        cells(tmp_path, ".subckt top a b vdd vss\nxm a b vss vss sky130_fd_pr__nfet_01v8 w=2\n+ l=0.15\n.ends\n")
