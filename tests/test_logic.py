import json
import re
import subprocess

import pytest

from sarcoilrelay import logic, prbs


def run_prbs_bench(tmp_path):
    binary = tmp_path / "prbs.vvp"
    sources = [logic.ROOT / "rtl" / "prbs7_gen.sv", logic.ROOT / "rtl" / "prbs7_chk.sv",
               logic.ROOT / "sim" / "prbs_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True,
                   capture_output=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    words = [int(w, 16) for _, w in re.findall(r"^word (\d+) ([0-9a-f]+)$", out, re.M)]
    checks = [list(map(int, row.split())) for row in re.findall(r"^check (.+)$", out, re.M)]
    return words, checks


def test_generator_is_the_reference_prbs7(tmp_path):
    words, _ = run_prbs_bench(tmp_path)
    bits = prbs.prbs7(16 * len(words))
    expected = [sum(int(bits[16 * w + i]) << i for i in range(16)) for w in range(len(words))]
    assert words[:8] == expected[:8]
    assert words == expected


def test_checker_counts_flipped_bits_in_either_order(tmp_path):
    _, checks = run_prbs_bench(tmp_path)
    rows = {row[0]: row[1:] for row in checks}
    # forward: even, odd, locked, msb_first, count; then the same for the reversed words
    assert rows[10] == [0, 0, 1, 0, 0, 0, 0, 1, 1, 0]
    # bit 4 flipped: predictions fail at bits 4, 10 and 11 of the word
    assert rows[12][:2] == [2, 1] and rows[12][5:7] == [2, 1]
    # bit 9 flipped: bits 9 and 15, then bit 0 of the next word
    assert rows[20][:2] == [0, 2] and rows[21][:2] == [1, 0]
    assert rows[30][4] == 6 and rows[30][9] == 6


def test_reset_leaves_no_unknown_output(tmp_path):
    failures, cycles = logic.reset_test(tmp_path)
    assert failures == 0
    assert cycles >= 2000


def test_reset_test_sees_an_unknown_input(tmp_path):
    failures, cycles = logic.reset_test(tmp_path, unknown_input=True)
    assert failures > 100


def test_synthesis_has_no_latch_and_only_generic_cells(tmp_path):
    cells = logic.synthesis_check(tmp_path / "die")
    flops = sum(count for name, count in cells.items() if "DFF" in name)
    assert 2000 < flops < 6000
    assert sum(cells.values()) > 10000
    cells = logic.synthesis_check(tmp_path / "deserialiser", "deserialiser")
    # four held words, the shift register, counters and pointers
    assert 90 < sum(count for name, count in cells.items() if "DFF" in name) < 120


def test_missing_parameters_raise(tmp_path):
    with pytest.raises(ValueError):
        logic.run_cases(tmp_path / "none.json", tmp_path, ["offset_out_of_range"])


def test_train_raises_on_a_failed_record(tmp_path, monkeypatch):
    record = {"case": "train", "passed": False, "detail": "training did not finish"}
    monkeypatch.setattr(logic, "run_cases", lambda *args: [record])
    with pytest.raises(ValueError):
        logic.train(tmp_path / "p.json", tmp_path)


def test_train_maps_dies_to_integers(tmp_path, monkeypatch):
    summary = {name: {"0": [1], "8": [2]} for name in ("codes", "read_codes", "trims", "tau_tap",
                                                        "flags")}
    record = {"case": "train", "passed": True, "detail": "", "training_us": 17.5,
              "summary": json.loads(json.dumps(summary))}
    monkeypatch.setattr(logic, "run_cases", lambda *args: [record])
    result = logic.train(tmp_path / "p.json", tmp_path)
    assert result["training_us"] == 17.5
    assert result["codes"] == {0: [1], 8: [2]}


@pytest.mark.parametrize("offset", [0, 300, 900, 1700])
def test_deserialiser_words_follow_the_stream(tmp_path, offset):
    binary = tmp_path / "des.vvp"
    sources = [logic.ROOT / "rtl" / "deserialiser.sv", logic.ROOT / "sim" / "deserialiser_tb.sv"]
    subprocess.run(["iverilog", "-g2012", f"-DOFFSET={offset}", "-o", str(binary),
                    *map(str, sources)], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    sent = "".join(a + b for a, b in re.findall(r"^sent (\d) (\d)$", out, re.M))
    words = [int(w, 16) for w in re.findall(r"^word ([0-9a-f]+)$", out, re.M)]
    # one word a logic cycle, bit 0 first, every bit of the stream in order after the first word
    assert len(words) >= 45
    taken = "".join(str(w >> i & 1) for w in words[1:] for i in range(16))
    assert sent.find(taken) >= 0
    assert sent.find(taken[:-1] + ("1" if taken[-1] == "0" else "0")) < 0


def pass_map(*spans):
    passing = [False] * 64
    for start, end in spans:
        passing[start:end] = [True] * (end - start)
    return passing


def test_deskew_rule_takes_the_widest_inside_span_in_either_order():
    from sarcoilrelay.logicbench import deskew_rule

    assert deskew_rule(pass_map((5, 9), (30, 40)), 40) == 34
    assert deskew_rule(pass_map((5, 15), (30, 34)), 40) == 9
    # equal widths: the first span, as the logic keeps it
    assert deskew_rule(pass_map((10, 14), (50, 54)), 40) == 11


def test_deskew_rule_prefers_an_inside_span_to_a_wider_cut_one():
    from sarcoilrelay.logicbench import deskew_rule

    assert deskew_rule(pass_map((0, 12), (40, 46)), 40) == 42
    assert deskew_rule(pass_map((52, 64), (20, 26)), 40) == 22


def test_deskew_rule_joins_an_eye_cut_by_both_ends():
    from sarcoilrelay.logicbench import deskew_rule

    # low part 0..4, high part 55..63, 41 codes a UI: the upper copy's centre is (4 + 41 + 55) / 2
    assert deskew_rule(pass_map((0, 5), (55, 64)), 41) == 50
    # a wide eye: lower copy up to 30, upper copy from 36, centre of the upper copy 36 to 70
    assert deskew_rule(pass_map((0, 31), (36, 64)), 40) == 53
    assert deskew_rule(pass_map((0, 64)), 40) == 31
    assert deskew_rule(pass_map(), 40) is None
