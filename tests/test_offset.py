import re
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from sarcoilrelay import logic, offset
from sarcoilrelay.offset import Bisection, Probe, TrimSearch, trim_code
from sarcoilrelay.sampler import signed_code
from sarcoilrelay.spice import SimulationError

LSB = 0.004
GAIN = 0.5          # the front end passes half the source level to the pins


def position(code):
    """Trip point of a code in LSBs: the two zeros sit half an LSB either side of zero."""
    magnitude = signed_code(code)
    return magnitude + 0.5 if code & 32 else magnitude - 0.5


def trip(raw, code, lsb=LSB):
    return raw + lsb * (position(code) + 0.5)


def search(reads_high):
    found = TrimSearch()
    while not found.done:
        found.read(reads_high(found.code))
    return found


# trim codes

def test_values_walk_the_codes_in_order_of_trip_point():
    codes = [trim_code(value) for value in range(31, -33, -1)]
    assert sorted(codes) == list(range(64))
    assert np.all(np.diff([position(code) for code in codes]) > 0)
    assert trim_code(0) == 0 and trim_code(-1) == 32 and trim_code(-32) == 63
    with pytest.raises(ValueError):
        trim_code(32)


# the search against offset_cal in Icarus

def offset_cal(tmp_path, tables):
    binary = tmp_path / "offset_cal.vvp"
    sources = [logic.ROOT / "rtl" / "offset_cal.sv", logic.ROOT / "sim" / "offset_cal_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True,
                   capture_output=True)
    arguments = []
    for index, table in enumerate(tables):
        word = sum(1 << code for code in range(64) if table[code])
        arguments.append(f"+table{index}={word:016x}")
    out = subprocess.run(["vvp", "-n", str(binary), *arguments], check=True, capture_output=True,
                         text=True).stdout
    assert re.search(r"^done 1$", out, re.M)
    found = re.findall(r"^sampler (\d+) code (\d+) out_of_range (\d+)$", out, re.M)
    return [(int(code), bool(int(flag))) for _, code, flag in found]


def test_search_matches_offset_cal(tmp_path):
    raws = [0.0123, -0.0371, 0.0901, -0.0002]
    tables = [[trip(raw, code) < 0 for code in range(64)] for raw in raws]
    tables[1] = [not reading for reading in tables[1]]
    expected = []
    for table in tables:
        found = search(lambda code: table[code])
        expected.append((found.code, found.out_of_range))
    assert offset_cal(tmp_path, tables) == expected
    assert expected[0][0] == trim_code(4) and not expected[0][1]


def test_search_and_offset_cal_flag_a_sampler_beyond_the_range(tmp_path):
    tables = [[True] * 64, [False] * 64, [trip(-0.2, code) < 0 for code in range(64)],
              [trip(0.2, code) < 0 for code in range(64)]]
    expected = [(search(lambda code: table[code]).code,
                 search(lambda code: table[code]).out_of_range) for table in tables]
    assert all(flag for _, flag in expected)
    assert offset_cal(tmp_path, tables) == expected


def test_search_leaves_less_than_an_lsb_of_either_sign_of_offset():
    for raw in np.linspace(-0.12, 0.12, 97):
        found = search(lambda code: trip(raw, code) < 0)
        assert not found.out_of_range and not found.inverted
        assert -LSB - 1e-12 <= trip(raw, found.code) < 0


def test_search_takes_a_reversed_trim_inverted():
    found = search(lambda code: trip(0.031, code) > 0)
    assert found.inverted and not found.out_of_range
    assert -LSB < trip(0.031, found.code) <= 0


def test_search_refuses_a_read_after_its_last_step():
    found = search(lambda code: True)
    with pytest.raises(ValueError):
        found.read(True)


# trip points

def test_bisection_finds_an_offset_of_either_sign_at_the_pins():
    for offset_v in (0.0173, -0.0291):
        found = Bisection(0.32, 12)
        while not found.done:
            pins = GAIN * found.level
            found.read(1 if pins > offset_v else -1, pins)
        assert found.trip == pytest.approx(offset_v, abs=GAIN * 0.64 / 2 ** 12)
        assert found.level == pytest.approx(offset_v / GAIN, abs=0.64 / 2 ** 12)


def test_bisection_that_never_crossed_fails():
    found = Bisection(0.04, 7)
    while not found.done:
        found.read(1, GAIN * found.level)
    with pytest.raises(SimulationError, match="below the bracket"):
        found.trip
    unfinished = Bisection(0.04, 7)
    with pytest.raises(ValueError):
        unfinished.trip


# the whole run on a sampler made of arithmetic

def plant(raws, gain=GAIN, lsb=LSB):
    def decide(corner, cell_text, probes, folder, name, workers=offset.WORKERS):
        pins = np.array([gain * probe.level for probe in probes])
        leans = np.array([1 if level > trip(raws[probe.seed], probe.code, lsb) else -1
                          for probe, level in zip(probes, pins)])
        return leans, pins, 0
    return decide


def test_calibrate_measures_known_offsets_before_and_after_trim(monkeypatch, tmp_path):
    raws = {1: 0.0217, 2: -0.0433, 3: 0.0009, 4: -0.0045}
    monkeypatch.setattr(offset, "decide", plant(raws))
    results, unresolved = offset.calibrate(SimpleNamespace(), "", list(raws), tmp_path)
    assert unresolved == 0
    resolution = GAIN * 2 * offset.RAW_BRACKET / 2 ** offset.RAW_STEPS
    for result in results:
        assert result.raw == pytest.approx(trip(raws[result.seed], 0), abs=resolution)
        assert result.trimmed == pytest.approx(trip(raws[result.seed], result.code), abs=resolution)
        assert -LSB <= trip(raws[result.seed], result.code) < 0
    figures = offset.figures(results)
    assert figures["samples"] == 4
    assert figures["trimmed_max_mv"] <= LSB * 1e3 + resolution * 1e3
    assert figures["raw_max_mv"] == pytest.approx(abs(trip(-0.0433, 0)) * 1e3, abs=1.0)


def test_calibrate_scales_with_the_front_end_gain(monkeypatch, tmp_path):
    raws = {1: 0.0217}
    monkeypatch.setattr(offset, "decide", plant(raws, gain=GAIN))
    half, _ = offset.calibrate(SimpleNamespace(), "", [1], tmp_path)
    monkeypatch.setattr(offset, "decide", plant(raws, gain=2 * GAIN))
    whole, _ = offset.calibrate(SimpleNamespace(), "", [1], tmp_path)
    # the same offset at the pins, whatever the source level it takes
    assert whole[0].raw == pytest.approx(half[0].raw, abs=0.0012)
    assert whole[0].code == half[0].code


def test_calibrate_fails_when_an_offset_lies_beyond_the_bracket(monkeypatch, tmp_path):
    monkeypatch.setattr(offset, "decide", plant({1: 0.3}))
    with pytest.raises(SimulationError, match="bracket"):
        offset.calibrate(SimpleNamespace(), "", [1], tmp_path)


def test_figures_refuse_a_missing_offset():
    bad = offset.SeedResult(1, 0, False, False, float("nan"), 0.001)
    with pytest.raises(ValueError):
        offset.figures([bad])
    with pytest.raises(ValueError):
        offset.figures([])


# deck and readout

def test_deck_gives_each_probe_its_own_mismatched_cells():
    corner = SimpleNamespace(vdd=0.7, name="tt", header="* corner\n")
    cells = "".join(f".subckt {name} a b\nNm1 a b a a nmos_lvt nfin=1 $X=1\n.ends\n"
                    for name in offset.CELLS + [offset.BUFFER])
    text, stop = offset.deck(corner, cells, [Probe(3, 37, 0.01), Probe(3, 0, -0.02)])
    assert text.count(".subckt rx_sampler_s3 ") == 1
    assert re.search(r"(?m)^Nm1 a b a a nmos_lvt nfin=1 delvtrand=-?\d", text)
    assert "$X" not in text.split(".subckt rx_frontend_s3")[1]
    assert re.search(r"(?m)^rtrim5_0 vbits trim5_0", text)
    assert re.search(r"(?m)^rtrim0_0 vbits trim0_0", text)
    assert re.search(r"(?m)^rtrim1_0 0 trim1_0", text)
    assert re.search(r"(?m)^vinp_1 source_p_1 0 0\.543", text)
    assert stop == pytest.approx(offset.read_time(1) + 5e-12)


def test_readout_fails_on_a_missing_waveform_or_a_stopped_clock():
    time = np.linspace(0, offset.read_time(1) + 5e-12, 400)
    high = np.full_like(time, 0.7)
    raw = {"time": time, "v(clk_0)": high, "v(inp_0)": high, "v(inn_0)": high - 0.01,
           "v(q_0)": high, "v(qb_0)": np.zeros_like(time)}
    leans, pins, unresolved = offset.read_probes(raw, 0.7, 1)
    assert leans[0] == 1 and pins[0] == pytest.approx(0.01) and unresolved == 0
    with pytest.raises(SimulationError):
        offset.read_probes({k: v for k, v in raw.items() if k != "v(q_0)"}, 0.7, 1)
    with pytest.raises(SimulationError):
        offset.read_probes({**raw, "v(clk_0)": np.zeros_like(time)}, 0.7, 1)
