"""The duty bench's netlist handling (benches/duty.py) on small made-up cells: no simulation."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402
import pump  # noqa: E402

CELLS = """.subckt aa x y vdd vss
n1 y x vss vss nmos_lvt l=20n nfin=2   $ a device
ra x y 1k
.ends aa
.subckt bb x y vdd vss
n2 y x vdd vdd pmos_lvt l=20n nfin=4 m=2
n3 y x vss vss nmos_lvt l=20n nfin=1
.ends bb
"""


def test_blocks_in_the_order_named():
    text = duty.blocks(CELLS, ["bb", "aa"])
    names = [l.split()[1] for l in text.splitlines() if l.startswith(".subckt")]
    assert names == ["bb", "aa"]
    assert "n2 y x" in text and "n1 y x" in text


def test_blocks_missing_cell_raises():
    with pytest.raises(RuntimeError, match="cc"):
        duty.blocks(CELLS, ["aa", "cc"])


def test_rename_suffixes_subckt_and_ends_only():
    text = duty.rename(CELLS, "_s3")
    assert ".subckt aa_s3 x y vdd vss" in text and ".ends bb_s3" in text
    assert "n1 y x vss vss nmos_lvt" in text


def test_keep_draw_keeps_one_cells_draw_line_for_line():
    seeded, n = pump.seeded(CELLS, 7, 0.02)
    assert n == 3
    kept = duty.keep_draw(CELLS, seeded, ["bb"])
    s_lines, k_lines = seeded.splitlines(), kept.splitlines()
    for a, s, k in zip(CELLS.splitlines(), s_lines, k_lines):
        if a.startswith("n1"):
            assert k == a and "delvtrand" in s
        if a.startswith(("n2", "n3")):
            assert k == s and "delvtrand" in k


def test_copy_lines_full_and_ictl():
    full = duty.Copy("unseeded", "", CELLS, band=9, vctrl=0.31)
    lines = duty.path_lines(full, 0.7)
    assert "vctl vctrl 0 0.310000" in lines
    assert "vb0 b0 0 0.7" in lines and "vb1 b1 0 0" in lines and "vb3 b3 0 0.7" in lines
    assert any(l.startswith("vm ictlv ictl 0") for l in lines)
    seeded = duty.Copy("seed 4", "_s4", CELLS, ictl=1.45e-3)
    lines = duty.path_lines(seeded, 0.7)
    assert lines[0] == "ii_s4 vdd ictl_s4 1.450000e-03"
    assert "xring_s4 ictl_s4 outp_s4 outn_s4 vdd 0 ring_s4" in lines
    assert not any(l.startswith(("xbias", "xv2i")) for l in lines)


def test_ictl_secant():
    c = duty.Copy("seed 1", "_s1", CELLS, ictl=1.0e-3)
    c.runs = [(-1, 1.0e-3, 3.6e9)]
    c.retune(0.7, 1e9)
    assert c.ictl == pytest.approx(1.0e-3 * 4.0 / 3.6)
    c.runs.append((-1, c.ictl, 3.9e9))
    c.retune(0.7, 1e9)
    slope = (3.9e9 - 3.6e9) / (c.runs[1][1] - 1.0e-3)
    assert c.ictl == pytest.approx(c.runs[1][1] + 0.1e9 / slope)
