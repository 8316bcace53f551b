import numpy as np
import pytest

from sarcoilrelay import deck, lane, measure, parallel
from sarcoilrelay.delayline import line_levels
from sarcoilrelay.spice import ROOT, run

FIN = "asej='{n} * 0.92e-15' adej='{n} * 0.92e-15' psej='{n} * 0.122e-6' pdej='{n} * 0.122e-6'"


def device(name, nets, fins, extra=""):
    return f"{name} {nets} pmos_lvt l=20n nfin={fins} {FIN.format(n=fins)}{extra}"


def stage_deck(top):
    return ("stage deck\n"
            ".subckt stage in out en[1] en[0] vdd vss\n"
            f"Ni out in vdd vdd pmos_lvt l=20n nfin=4 {FIN.format(n=4)}\n"
            f"{device('Nl0', 'en[0] out en[0] vdd', 1)}\n"
            f"{device('Nl1', 'en[1] out en[1] vdd', 2)}\n"
            ".ends stage\n" + top + ".end\n")


def bodies(text):
    _, subckts = parallel.parse(text)
    return subckts


def test_fingers_of_one_pair_merge():
    body = [device("Na", "d g s vdd", 4), device("Nb", "d g s vdd", 4), "C1 d 0 1f"]
    merged = parallel.merged_devices(body)
    assert merged == [f"Na d g s vdd pmos_lvt l=20n nfin=8 {FIN.format(n=8)}", "C1 d 0 1f"]


def test_other_nets_or_lengths_do_not_merge():
    body = [device("Na", "d g s vdd", 4), device("Nb", "s g d vdd", 4),
            device("Nc", "d g s vdd", 4).replace("l=20n", "l=24n")]
    assert parallel.merged_devices(body) == body


@pytest.mark.parametrize("extra", [" delvtrand=0.01", " m=2"])
def test_a_device_with_mismatch_or_multiplier_stays(extra):
    body = [device("Na", "d g s vdd", 4), device("Nb", "d g s vdd", 4, extra)]
    assert parallel.merged_devices(body) == body


def test_ports_tied_at_the_instance_become_one():
    text = parallel.reduced(stage_deck("x1 a b vdd vdd vdd 0 stage\n"))
    subckts = bodies(text)
    reduced = [name for name in subckts if name.startswith("stage__")]
    assert len(reduced) == 1
    copy = subckts[reduced[0]]
    assert [port.lower() for port in copy.ports] == ["in", "out", "en[1]", "vss"]
    loads = [line for line in copy.body if line.lower().startswith("nl")]
    # the supply and both code ports meet one net, so they are one port, named after the first
    assert loads == [f"Nl0 en[1] out en[1] en[1] pmos_lvt l=20n nfin=3 {FIN.format(n=3)}"]
    assert "x1 a b vdd 0 " + reduced[0] in text
    assert parallel.count(text) == 2 and parallel.count(stage_deck("x1 a b vdd vdd vdd 0 stage\n")) == 3


def test_nothing_to_merge_keeps_the_instance():
    top = "x1 a b e1 e0 vdd 0 stage\n"
    text = parallel.reduced(stage_deck(top))
    assert top.strip() in text.splitlines()
    assert not [name for name in bodies(text) if "__" in name]


def test_delay_line_unchanged_with_its_loads_merged(tmp_path):
    """The delay line at code 14 and at code 49 delays a clock edge by the same time merged."""
    corner = deck.Corner("tt_0p70v_25c")
    cells = (f".include {ROOT / 'build/xschem/dly_stage.spice'}\n"
             f".include {ROOT / 'spice/dly_line.sp'}\n")
    # as the delay line's bench does: with no guess at its nodes the operating point falls back on
    # gmin stepping, which reports the load fins' internal nodes singular on the way
    levels = " ".join(f"v(xline.{node})={value:.4g}"
                      for node, value in line_levels(0, corner.vdd).items())
    for code in (14, 49):
        ties = " ".join("vdd" if (code >> bit) & 1 else "vss" for bit in range(5, -1, -1))
        text = (f"line at code {code}\n{corner.header}{cells}{lane.OPTIONS}"
                "vdd vdd 0 {vdd}\nvss vss 0 0\n"
                "vin in 0 pulse(0 {vdd} 100p 15p 15p 235p 500p)\n"
                f"xline in out {ties} vdd vss dly_line\n"
                f".nodeset {levels}\n.tran 1p 1.2n 0 1p\n.end\n")
        merged = parallel.reduced(text)
        assert parallel.count(merged) == parallel.count(text) - 16 * 8   # twelve loads a stage become four
        delays = []
        for name, deck_text in (("drawn", text), ("merged", merged)):
            raw = run(deck_text, tmp_path / f"{name}{code}", name)
            time = raw["time"]
            edge_in = measure.edges(time, raw["v(in)"], corner.vdd / 2, True)
            edge_out = measure.edges(time, raw["v(out)"], corner.vdd / 2, True)
            delays.append(edge_out[edge_out > edge_in[1]][0] - edge_in[1])
        assert abs(delays[0] - delays[1]) < 0.05e-12
        assert np.all(np.isfinite(delays))
