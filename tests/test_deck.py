import numpy as np
import pytest

from sarcoilrelay import deck
from sarcoilrelay.deck import Corner, scaled_cell
from sarcoilrelay.spice import SimulationError, kit_path, run

CELL = """* two cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
+ asej='2 * 0.92e-15'
Nn y a vss vss nmos_lvt l=20n nfin=2
C1 y vss {0.15f*wire_scale} m=1
R1 a vss {1k*res_scale}
.ends
.subckt buf a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
.ends
"""


def test_every_element_scaled():
    text = scaled_cell(CELL, "inv", 7)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "inv_x7"]
    assert lines[-1] == ".ends inv_x7"
    body = lines[1:-1]
    assert len(body) == 4
    assert all(line.endswith(" m=7") and line.count("m=") == 1 for line in body)
    assert "asej='2 * 0.92e-15' m=7" in body[0]


def test_other_cells_untouched():
    text = scaled_cell(CELL, "inv", 7)
    assert "buf" not in text and "nfin=2" in text


def test_cell_with_calls_refused():
    with pytest.raises(ValueError, match="calls a subcircuit"):
        scaled_cell(CELL, "buf", 7)


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no .subckt"):
        scaled_cell(CELL, "nand2", 7)


def test_corner_at_supply():
    from sarcoilrelay.deck import Corner

    corner = Corner("tt_0p70v_25c")
    lower = corner.at_supply(0.6924)
    assert lower.vdd == 0.6924 and corner.vdd == 0.7
    assert ".param vdd=0.6924" in lower.header and ".param vdd=0.7\n" in corner.header
    assert lower.header.count(".param vdd=") == 1


def test_corner_at_supply_needs_one_vdd():
    from sarcoilrelay.deck import Corner

    corner = Corner("tt_0p70v_25c")
    corner.header += ".param vdd=0.8\n"
    with pytest.raises(ValueError):
        corner.at_supply(0.69)


def test_crossed_corner_header():
    from sarcoilrelay.corners import header

    text = header("ff_0p665v_95c")
    assert "7nm_FF.pm" in text and ".temp 95\n" in text and ".param vdd=0.665\n" in text
    assert ".param res_scale=0.8\n" in text
    cold = header("ss_0p665v_0c")
    assert "7nm_SS.pm" in cold and ".temp 0\n" in cold and ".param cap_scale=1.2\n" in cold


def test_locked_corner_unchanged_by_crossings():
    from sarcoilrelay.corners import header

    text = header("ss_0p665v_95c")
    assert ".temp 95\n" in text and ".param res_scale=1.2\n" in text


def test_unknown_corner_fails():
    from sarcoilrelay.corners import header

    with pytest.raises(KeyError):
        header("nokit_0p70v_25c")


# corner names and the kit's location

def test_unknown_corner_lists_the_corners(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ValueError, match="tt_0p70v_25c, ss_0p665v_95c, ff_0p735v_0c"):
        Corner("nokit_0p70v_25c")


def test_kit_root_must_be_set(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is unset"):
        kit_path("models/osdi/bsimcmg.osdi")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="must hold the ASAP7 kit"):
        kit_path("models/osdi/bsimcmg.osdi")


def test_pwl_sources_become_behavioural():
    text = ("title\n" + deck.pwl("vclk", "clk", "vss0", [0, 100e-12, 115e-12], [0, 0, 0.7])
            + "vm_tx1 a b 0\nvdd1 vdd1 0 pwl(0 0 100p 0.7)\n")
    out = deck.without_breakpoints(text).splitlines()
    assert out[1] == "bvclk clk vss0 v=pwl(time, 0, 0, 1e-10, 0, 1.15e-10, 0.7, 1, 0.7)"
    assert out[2] == "vm_tx1 a b 0"
    assert out[3] == "bvdd1 vdd1 0 v=pwl(time, 0, 0, 1e-10, 0.7, 1, 0.7)"


def test_pwl_source_with_odd_points_refused():
    with pytest.raises(ValueError, match="pairs"):
        deck.without_breakpoints("vx a 0 pwl(0 0 1n)\n")


def test_behavioural_source_holds_its_last_value(tmp_path):
    """ngspice's pwl() extrapolates past its last point; the added point holds the value."""
    text = ("pwl hold\n" + deck.pwl("va", "a", "0", [0, 1e-9, 2e-9], [0, 0.5, 0.7])
            + "ra a 0 1k\n.tran 10p 5n 0 50p\n.end\n")
    raw = run(deck.without_breakpoints(text), tmp_path, "hold")
    time, value = raw["time"], raw["v(a)"]
    assert np.interp(1.5e-9, time, value) == pytest.approx(0.6, abs=1e-6)
    assert np.all(np.abs(value[time > 2e-9] - 0.7) < 1e-9)
