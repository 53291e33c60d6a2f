"""The block files keep the project's rules: one flat subcircuit each, the architecture's ports in
its order, a wire load on every net inside the block, a reason beside every device, and passives
that follow the corner's spread."""
import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"

# petring architecture and budgets, "Blocks and ports": the order of each .subckt's ports
PORTS = {
    "pfd": "ref fb rst_n up upb dn dnb near vdd vss",
    "cp": "up upb dn dnb ncp pre pump_en vmid out vdd vss",
    "lf": "out vss",
    "bias": "iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd vss",
    "v2i": "vctrl b0 b1 b2 b3 ndac settle ictl vdd vss",
    "ring": "ictl outp outn vdd vss",
    "ls": "inp inn ck vdd vss",
    "div": "ck sel0 sel1 div_rst_n fb vdd vss",
    "buf": "ck clk_out vdd vss",
    "petring": "ref iref rst_n bias_en settle pre pump_en b0 b1 b2 b3 icp0 icp1 icp2 icp3 "
               "sel0 sel1 div_rst_n clk_out fb near vctrl vdd vss",
}
WIRE = {"cp": "wire_local*wire_pump", "ring": "wire_local*wire_ring"}
BLOCKS = [b for b in PORTS if b != "petring"]


def statements(path):
    """Logical lines (continuations joined), comments kept apart: (text, inline comment)."""
    out = []
    for raw in path.read_text().splitlines():
        if raw.lstrip().startswith("*") or not raw.strip():
            continue
        code, _, comment = raw.partition("$")
        if code.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0] + " " + code.lstrip()[1:], out[-1][1] + comment)
        else:
            out.append((code.strip(), comment.strip()))
    return out


def nets_of(stmts):
    nets = set()
    for code, _ in stmts:
        w = code.split()
        if not w or w[0].startswith("."):
            continue
        k = w[0][0].lower()
        n = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "b": 2}.get(k)
        if k == "x":
            nets.update(w[1:-1])
        elif n:
            nets.update(w[1:1 + n])
    return nets


@pytest.mark.parametrize("block", list(PORTS))
def test_one_flat_subckt_with_the_architectures_ports(block):
    st = statements(SPICE / f"{block}.sp")
    heads = [c for c, _ in st if c.lower().startswith(".subckt")]
    ends = [c for c, _ in st if c.lower().startswith(".ends")]
    assert len(heads) == 1 and len(ends) == 1, f"{block}: one .subckt and one .ends"
    assert heads[0].split()[1] == block
    assert " ".join(heads[0].split()[2:]) == PORTS[block]
    assert not any(c.lower().startswith((".include", ".lib")) for c, _ in st)


@pytest.mark.parametrize("block", BLOCKS)
def test_wire_load_on_every_inner_net(block):
    st = statements(SPICE / f"{block}.sp")
    ports = set(PORTS[block].split())
    inner = nets_of(st) - ports - {"0"}
    loaded = set()
    want = WIRE.get(block, "wire_local")
    for code, _ in st:
        w = code.split()
        if w and w[0][0].lower() == "c" and len(w) >= 4 and w[2] == "vss" \
                and want in w[3].replace(" ", ""):
            loaded.add(w[1])
    assert not inner - loaded, f"{block}: inner nets without {{{want}}}: {sorted(inner - loaded)}"


@pytest.mark.parametrize("block", BLOCKS)
def test_reason_beside_every_device(block):
    st = statements(SPICE / f"{block}.sp")
    bare = [c.split()[0] for c, cm in st
            if c and c[0].lower() in "nrcx" and not c.lower().startswith(("cw", ".")) and not cm]
    assert not bare, f"{block}: devices without a reason: {bare[:10]}"


@pytest.mark.parametrize("block", BLOCKS)
def test_transistors_are_kit_devices_and_passives_follow_the_corner(block):
    for code, _ in statements(SPICE / f"{block}.sp"):
        w = code.split()
        if not w or w[0].startswith("."):
            continue
        k = w[0][0].lower()
        if k == "n":
            assert re.fullmatch(r"[np]mos_(lvt|rvt|slvt)", w[5]), f"{block}: {w[0]} model {w[5]}"
        elif k == "r":
            assert "res_scale" in code, f"{block}: {w[0]} does not follow res_scale"
        elif k == "c" and not w[0].lower().startswith("cw"):
            assert "cap_scale" in code or "wire_" in code, f"{block}: {w[0]} does not follow cap_scale"
        elif k == "m":
            pytest.fail(f"{block}: {w[0]}: OSDI devices must be named n...")
