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


def flag_value(*names):
    return sum(1 << logic.FLAGS[name] for name in names)


TRAINED = flag_value("cal_done", "write_trained", "read_trained")


def train_record(flags, passed=True, training_us=17.5):
    names = ("codes", "read_codes", "trims", "tau_tap", "codes_per_ui", "strobe_trim")
    summary = {name: {str(die): [die] for die in range(9)} for name in names}
    summary["flags"] = {str(die): value for die, value in flags.items()}
    return {"case": "train", "passed": passed, "detail": "", "training_us": training_us,
            "summary": json.loads(json.dumps(summary))}


def train_on(monkeypatch, tmp_path, record):
    monkeypatch.setattr(logic, "run_cases", lambda *args: [record])
    return logic.train(tmp_path / "p.json", tmp_path)


def test_train_raises_without_a_summary(tmp_path, monkeypatch):
    record = {"case": "train", "passed": False, "detail": "left no result"}
    with pytest.raises(ValueError):
        train_on(monkeypatch, tmp_path, record)


def test_train_raises_on_a_garbled_summary(tmp_path, monkeypatch):
    record = train_record({die: TRAINED for die in range(9)})
    del record["summary"]["trims"]
    with pytest.raises(ValueError):
        train_on(monkeypatch, tmp_path, record)
    record = train_record({die: TRAINED for die in range(9)})
    del record["summary"]["strobe_trim"]
    with pytest.raises(ValueError):
        train_on(monkeypatch, tmp_path, record)
    record = train_record({die: TRAINED for die in range(9)})
    record["summary"]["codes"] = [1, 2]
    with pytest.raises(ValueError):
        train_on(monkeypatch, tmp_path, record)


def test_train_maps_dies_to_integers(tmp_path, monkeypatch):
    result = train_on(monkeypatch, tmp_path, train_record({die: TRAINED for die in range(9)}))
    assert result["training_us"] == 17.5
    assert result["codes"][8] == [8] and result["codes"][0] == [0]
    assert result["strobe_trim"][3] == [3]
    assert result["write_trained"] == {die: True for die in range(1, 9)}
    assert result["faults"] == {}


def test_train_keeps_the_summary_of_an_unfinished_training(tmp_path, monkeypatch):
    record = train_record({die: TRAINED for die in range(9)}, passed=False, training_us=None)
    result = train_on(monkeypatch, tmp_path, record)
    assert result["training_us"] is None
    assert result["tau_tap"][2] == [2]


def test_train_counts_a_die_without_strobe_as_untrained(tmp_path, monkeypatch):
    result = train_on(monkeypatch, tmp_path, train_record({die: TRAINED for die in range(5)}))
    assert result["training_us"] is None
    assert [result["write_trained"][die] for die in (4, 5, 8)] == [True, False, False]
    assert result["faults"] == {die: ["no_strobe"] for die in range(5, 9)}


def test_train_drops_the_time_on_a_fault_below_the_top_die(tmp_path, monkeypatch):
    flags = {die: TRAINED for die in range(9)}
    flags[0] |= flag_value("read_no_input", "read_frame")
    flags[8] = flag_value("cal_done", "write_no_pass")
    result = train_on(monkeypatch, tmp_path, train_record(flags))
    assert result["training_us"] == 17.5
    assert result["write_trained"][8] is False and result["write_trained"][7] is True
    assert result["faults"] == {8: ["write_no_pass"]}

    flags[3] = flag_value("cal_done", "write_trained", "read_no_pass")
    result = train_on(monkeypatch, tmp_path, train_record(flags))
    assert result["training_us"] is None
    assert result["write_trained"][3] is True
    flags[3] = flag_value("cal_done", "write_trained", "write_frame")
    result = train_on(monkeypatch, tmp_path, train_record(flags))
    assert result["training_us"] is None
    assert result["write_trained"][3] is False and result["write_trained"][2] is True


def line_cal(tmp_path, **line):
    binary = tmp_path / "line_cal.vvp"
    if not binary.exists():
        sources = [logic.ROOT / "rtl" / "line_cal.sv", logic.ROOT / "sim" / "line_cal_tb.sv"]
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True,
                       capture_output=True)
    arguments = [f"+{name}={value}" for name, value in line.items()]
    out = subprocess.run(["vvp", "-n", str(binary), *arguments], check=True, capture_output=True,
                         text=True).stdout
    assert re.search(r"^done 1$", out, re.M)
    before = tuple(map(int, re.search(r"^before (\d+) (\d+)$", out, re.M).groups()))
    after = tuple(map(int, re.search(r"^result (\d+) (\d+) (\d+)$", out, re.M).groups()))
    return before, after


def test_line_cal_measures_two_changes_in_either_polarity(tmp_path):
    # bounds 35, 37 and 44 for taps 1, 2 and 3
    assert line_cal(tmp_path, first=10, second=51)[1] == (41, 2, 0)
    assert line_cal(tmp_path, first=12, second=45, invert=1)[1] == (33, 0, 0)
    assert line_cal(tmp_path, first=5, second=52)[1] == (47, 3, 0)


def test_line_cal_bounds_a_single_change_from_both_sides(tmp_path):
    # one change at 50: no second change in the 49 codes below it
    assert line_cal(tmp_path, first=50, default=30)[1] == (50, 3, 0)
    # one change at 14: none in the 50 codes from it to the end
    assert line_cal(tmp_path, first=14, default=30)[1] == (50, 3, 0)
    assert line_cal(tmp_path, first=25, default=30)[1] == (39, 2, 0)
    assert line_cal(tmp_path, first=0, second=36, default=30)[1] == (36, 1, 0)
    # the default where it is the larger
    assert line_cal(tmp_path, first=30, default=44)[1] == (44, 3, 0)


def test_line_cal_flags_a_line_without_change(tmp_path):
    before, after = line_cal(tmp_path, default=30)
    assert before == (30, 0)
    assert after == (30, 0, 1)
    assert line_cal(tmp_path, first=0, default=44) == ((44, 3), (44, 3, 1))


def strobe_trim(tmp_path, **timing):
    binary = tmp_path / "strobe_trim.vvp"
    if not binary.exists():
        sources = [logic.ROOT / "rtl" / "line_cal.sv", logic.ROOT / "sim" / "strobe_trim_tb.sv"]
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True,
                       capture_output=True)
    arguments = [f"+{name}={value}" for name, value in timing.items()]
    out = subprocess.run(["vvp", "-n", str(binary), *arguments], check=True, capture_output=True,
                         text=True).stdout
    found = {}
    for name in ("reset_trim", "measured", "park", "trim", "steps"):
        match = re.search(rf"^{name} ([-\d ]+)$", out, re.M)
        if not match:
            raise ValueError(f"strobe trim bench printed no {name} line:\n{out}")
        found[name] = [int(value) for value in match.group(1).split()]
    return found


PERIOD_FS = 250000
# line steps of the model at fast and at typical, each from its own first code
FAST_LINE = {"start": 267000, "step": 3500}
TYPICAL_LINE = {"start": 342000, "step": 2800}


@pytest.mark.parametrize("line", [FAST_LINE, TYPICAL_LINE], ids=["fast", "typical"])
@pytest.mark.parametrize("error", [9600, -9600], ids=["high_long", "low_long"])
def test_strobe_trim_balances_high_and_low_times(tmp_path, line, error):
    # 9.6 ps off at calibration, 2.5 ps left by the die's turn; 1 ps a trim code
    found = strobe_trim(tmp_path, error_cal=error, error_turn=error * 2500 // 9600, **line)
    assert found["reset_trim"] == [8]
    busy, trim, fault, high, low = found["trim"]
    assert (busy, fault) == (0, 0)
    assert abs(high - PERIOD_FS // 2) <= 1000
    assert high + low == PERIOD_FS
    # a long high phase takes a trim below mid-code, a long low phase one above
    assert (trim < 8) == (error > 0) and abs(trim - 8) in (2, 3)
    # parked within one line step of half a period
    assert abs(found["park"][1] % PERIOD_FS - PERIOD_FS // 2) <= line["step"]
    # every trim code stepped through, then the kept one
    assert found["steps"] == [17]


def test_strobe_trim_parks_near_the_first_estimate(tmp_path):
    found = strobe_trim(tmp_path, error_cal=9600, error_turn=2500, **FAST_LINE)
    done, codes_per_ui, estimate = found["measured"]
    assert done == 1
    assert abs(found["park"][0] - estimate) <= 6
    # 125 ps over 3.5 ps a code, read over one high and one low time
    assert 34 <= codes_per_ui <= 38 or codes_per_ui == 44


@pytest.mark.parametrize("error", [12000, -12000])
def test_strobe_trim_flags_a_flop_that_never_flips(tmp_path, error):
    # 12 ps is beyond the 8 ps the trim reaches either way
    found = strobe_trim(tmp_path, error_cal=error, error_turn=error, **FAST_LINE)
    busy, trim, fault, high, low = found["trim"]
    assert (busy, trim, fault) == (0, 8, 1)
    assert high - low == 2 * error


def test_strobe_trim_flags_a_line_without_half_period(tmp_path):
    # a short line that ends before the clock's low time: no change of either reading
    found = strobe_trim(tmp_path, start=20000, step=1000, error_cal=0, error_turn=0)
    busy, trim, fault, _, _ = found["trim"]
    assert (busy, trim, fault) == (0, 8, 1)


def test_strobe_trim_bench_fails_on_a_garbled_input(tmp_path):
    # an unknown line step leaves an unknown park delay, which the reader refuses
    with pytest.raises(ValueError):
        strobe_trim(tmp_path, step="garbled")


def deskew_bench(tmp_path, *arguments):
    binary = tmp_path / "deskew.vvp"
    sources = [logic.ROOT / "rtl" / name for name in ("prbs7_gen.sv", "prbs7_chk.sv", "deskew.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources),
                    str(logic.ROOT / "sim" / "deskew_tb.sv")], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(binary), *arguments], check=True, capture_output=True,
                         text=True).stdout
    return read_deskew(out)


def read_deskew(out):
    result = {}
    for name, row in (("sweep", "bit"), ("fine", "fine_bit")):
        rows = re.findall(rf"^{row} (\d+) (\d+) (\d+) (\d+)$", out, re.M)
        ended = re.search(rf"^{name} (\d+) (\d+)$", out, re.M)
        if len(rows) != 8 or not ended:
            raise ValueError(f"deskew bench printed no {name} result:\n{out}")
        result[name] = {int(bit): tuple(map(int, row)) for bit, *row in rows}
        result[name + "_cycles"] = tuple(map(int, ended.groups()))
    return result


def test_deskew_takes_the_widest_copy_and_relocks_at_every_code(tmp_path):
    found = deskew_bench(tmp_path)
    # 64 codes of 16 cycles each
    assert found["sweep_cycles"] == (1, 1024)
    # (code, no input, no pass) by bit
    assert found["sweep"] == {
        0: (17, 0, 0),  # 10 to 25, the stream slipping a bit at code 18
        1: (6, 0, 0),   # 0 to 13 cut by code 0, wider than 40 to 51 inside
        2: (27, 0, 0),  # 20 to 30 split by one errored word in eight at code 24
        3: (32, 0, 0),  # 30 to 40 split by noise that never locks at 35; ties go low
        4: (0, 1, 0),   # silent
        5: (0, 0, 1),   # errors at every code
        6: (56, 0, 0),  # 50 to 63 cut by code 63, wider than 5 to 17
        7: (31, 0, 0),  # every code passes
    }


def test_deskew_slip_at_the_eye_edge_moves_nothing(tmp_path):
    assert deskew_bench(tmp_path, "+slip=10")["sweep"][0] == (17, 0, 0)
    assert deskew_bench(tmp_path, "+slip=70")["sweep"][0] == (17, 0, 0)


def test_deskew_fine_pass_recentres_within_four_codes(tmp_path):
    found = deskew_bench(tmp_path)
    assert found["fine_cycles"] == (1, 144)
    # bit 0 from 17 on a live eye of 19 to 30: codes 19 to 21 of the nine tried
    assert found["fine"][0] == (20, 0, 0)
    # every code tried passes at bit 1; none at bits 2 to 7, which keep their codes, flag-free
    assert found["fine"][1] == (6, 0, 0)
    assert [found["fine"][bit] for bit in (2, 4, 5, 6)] == [(27, 0, 0), (0, 0, 0), (0, 0, 0),
                                                           (56, 0, 0)]


def test_deskew_reader_fails_on_a_cut_or_garbled_output():
    whole = "sweep 1 1024\n" + "".join(f"bit {b} 3 0 0\n" for b in range(8))
    whole += "fine 1 144\n" + "".join(f"fine_bit {b} 3 0 0\n" for b in range(8))
    assert read_deskew(whole)["fine"][7] == (3, 0, 0)
    with pytest.raises(ValueError):
        read_deskew(whole.replace("fine_bit 7 3 0 0", "fine_bit 7 x 0 0"))
    with pytest.raises(ValueError):
        read_deskew(whole.split("fine 1")[0])


def test_plant_places_words_by_the_line_delay():
    from sarcoilrelay.logicbench import Plant

    class Line:
        ui = 125e-12
        codes = 64

        def line(self, name, die, bit, code):
            return 100e-12 + 3e-12 * code * (1 + bit)

        def line_sample(self, die, code):
            raise AssertionError("the plant reads no line sample for its word boundaries")

    plant = Plant(None, Line())
    plant.span_phase[4] = 0.5
    assert [plant.span(4, 0, code) for code in (0, 20, 25, 63)] == [0, 0, 1, 2]
    # twice the delay a code on bit 1
    assert [plant.span(4, 1, code) for code in (10, 13, 63)] == [0, 1, 3]


def test_plant_trains_the_fast_stack_whose_line_changes_once(tmp_path):
    from sarcoilrelay.relay import Relay

    path = logic.ROOT / "tests" / "cases" / "relay_fast.json"
    model = Relay.load(path)
    samples = [model.line_sample(1, code) for code in range(64)]
    assert sum(a != b for a, b in zip(samples, samples[1:])) == 1

    result = logic.train(path, tmp_path)
    # calibration, eight trim turns, the codes per UI again, eight slots, eight fine passes and
    # write framing
    assert result["training_us"] == pytest.approx(25.48, abs=0.01)
    assert all(result["write_trained"][die] for die in range(1, 9))
    assert set(result["tau_tap"].values()) == {3}
    # the fast clock's high phase is long on every die, so every trim lies below mid-code
    assert result["strobe_trim"][0] == 8
    assert all(4 <= result["strobe_trim"][die] < 8 for die in range(1, 9))
    assert result["faults"] == {}


class Trimmed:
    """A model that counts its hop questions and keeps its strobe trims."""

    def __init__(self):
        self.trims = {die: 8 for die in range(1, 9)}
        self.asked = []

    def strobe_trim(self, die):
        return self.trims[die]

    def set_strobe_trim(self, die, code):
        self.trims[die] = code

    def bit_errors(self, die, bit, code, code_below, direction="write", aggressor_code=None):
        self.asked.append((die, code, aggressor_code, self.trims[die]))
        return (0, 1) if aggressor_code is None else (2, 3)


def test_plant_asks_again_for_a_new_aggressor_or_trim():
    from sarcoilrelay import logicbench
    from sarcoilrelay.logicbench import Plant, pack

    logicbench.HOP_CACHE.clear()
    model = Trimmed()
    plant = Plant(None, model)
    assert plant.hop_errors(3, 0, 20, 30, "write") == (0, 1)
    assert plant.hop_errors(3, 0, 20, 30, "write", 31) == (2, 3)
    assert plant.hop_errors(3, 0, 20, 30, "write", 31) == (2, 3)
    assert len(model.asked) == 2

    # the first trims only set the model; die 2's new trim moves die 3's clock
    assert plant.apply_strobe_trims(pack([8] * 9, 4)) is True
    assert plant.apply_strobe_trims(pack([8] * 9, 4)) is False
    model.set_strobe_trim(2, 5)
    plant.hop_errors(3, 0, 20, 30, "write", 31)
    assert len(model.asked) == 3 and plant.trim_history == []


def test_plant_imposes_a_pass_map_on_a_hop():
    from sarcoilrelay.logicbench import Plant, deskew_rule, imposed_map

    plant = Plant(None, Trimmed())
    plant.imposed[(6, "write")] = imposed_map(lambda bit: [(0, 14), (36, 52)],
                                              lambda bit: [(0, 14), (40, 56)])
    passing = [plant.hop_errors(6, 0, code, 10, "write") == (0, 0) for code in range(64)]
    assert deskew_rule(passing) == 6
    assert plant.hop_errors(6, 0, 38, 10, "write") == (0, 4)
    assert plant.hop_errors(5, 0, 38, 10, "write") == (0, 1)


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


def test_deskew_rule_takes_the_widest_span_in_either_order():
    from sarcoilrelay.logicbench import deskew_rule

    assert deskew_rule(pass_map((5, 9), (30, 40))) == 34
    assert deskew_rule(pass_map((5, 15), (30, 34))) == 9
    # equal widths: the lower copy
    assert deskew_rule(pass_map((10, 14), (50, 54))) == 11
    assert deskew_rule(pass_map((50, 54), (10, 14))) == 11


def test_deskew_rule_counts_a_cut_copy_by_its_passing_codes():
    from sarcoilrelay.logicbench import deskew_rule

    # a copy cut by code 0 or 63 that passes over more codes wins over one inside the range
    assert deskew_rule(pass_map((0, 12), (40, 46))) == 5
    assert deskew_rule(pass_map((52, 64), (20, 26))) == 57
    # and loses to a wider one inside
    assert deskew_rule(pass_map((0, 5), (20, 30), (55, 64))) == 24
    assert deskew_rule(pass_map((0, 64))) == 31
    assert deskew_rule(pass_map()) is None


def test_fine_rule_recentres_within_its_reach():
    from sarcoilrelay.logicbench import fine_rule

    # codes 26 to 34 tried around 30; the live eye passes 31 to 34
    assert fine_rule([code >= 31 for code in range(26, 35)], 30) == 32
    assert fine_rule([code <= 27 for code in range(26, 35)], 30) == 26
    # nothing passes: the quiet-eye code stays
    assert fine_rule([False] * 9, 30) == 30
    with pytest.raises(ValueError):
        fine_rule([True] * 8, 30)


def test_live_aggressor_follows_the_transmitting_site():
    from sarcoilrelay.logicbench import live_aggressor, pack

    codes = [[die * 10 + bit for bit in range(8)] for die in range(9)]
    # die 5 sends writes up on site 2, die 1 reads down on site 0
    txen = pack([0, 0b001, 0, 0, 0, 0b100, 0, 0, 0], 3)
    assert live_aggressor(3, "write", codes, txen) == tuple(codes[5])
    assert live_aggressor(3, "read", codes, txen) == tuple(codes[1])
    # die 6 only listens, and no die lies two above die 7
    assert live_aggressor(4, "write", codes, txen) is None
    assert live_aggressor(7, "write", codes, txen) is None
    # die 5 sending on its read site is no write aggressor
    txen = pack([0, 0, 0, 0, 0, 0b010, 0, 0, 0], 3)
    assert live_aggressor(3, "write", codes, txen) is None


RELAY_CTRL_BENCH = """
module relay_ctrl_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] chip_id = 4'd0, selected = 4'd0;
  logic [1:0] coil_id = 2'd0;
  logic read = 1'b0, sleep = 1'b0, tx_allowed = 1'b1;
  logic [1:0] state;
  logic [2:0] txen, rxen, sample;
  logic guard, id_mismatch;

  relay_ctrl dut (
    .clk, .rst_n, .chip_id, .coil_id, .selected, .read, .sleep, .tx_allowed, .state, .txen,
    .rxen, .sample, .guard, .id_mismatch
  );

  always #5 clk = !clk;

  task show;
    #1 $display("enables %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", chip_id, coil_id, selected,
                read, sleep, tx_allowed, guard, id_mismatch, txen, rxen, sample);
  endtask

  initial begin
    #12 rst_n = 1'b1;
    for (int path = 0; path < 4; path++) begin
      {sleep, read} = 2'(path);
      repeat (40) @(posedge clk);
      #2;
      for (int chip = 0; chip < 9; chip++)
        for (int coil = 0; coil < 4; coil++)
          for (int die = 0; die < 9; die++)
            for (int allowed = 0; allowed < 2; allowed++) begin
              chip_id = 4'(chip);
              coil_id = 2'(coil);
              selected = 4'(die);
              tx_allowed = allowed[0];
              show();
            end
    end
    chip_id = 4'd4;
    coil_id = 2'd1;
    selected = 4'd8;
    sleep = 1'b0;
    read = 1'b0;
    @(posedge clk);
    show();
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def relay_ctrl_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("relay_ctrl")
    bench = folder / "relay_ctrl_tb.sv"
    bench.write_text(RELAY_CTRL_BENCH)
    binary = folder / "relay_ctrl.vvp"
    sources = [logic.ROOT / "rtl" / "relay_pkg.sv", logic.ROOT / "rtl" / "relay_ctrl.sv", bench]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True,
                   capture_output=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rows = [tuple(map(int, row.split())) for row in re.findall(r"^enables (.+)$", out, re.M)]
    assert len(rows) == 4 * 9 * 4 * 9 * 2 + 1
    return rows


def test_relay_ctrl_sites_follow_the_rule_for_every_path(relay_ctrl_rows):
    from sarcoilrelay.logicbench import expected_enables, site_roles

    for chip, coil, selected, read, sleep, allowed, guard, mismatch, *enables in relay_ctrl_rows[:-1]:
        assert guard == 0
        assert mismatch == int(coil == 3 or chip % 3 != coil)
        if mismatch:
            wanted = (0, 0, 0)
        else:
            wanted = expected_enables(chip, selected, read, (chip,) if sleep else (), allowed)
        assert tuple(enables) == wanted, (chip, coil, selected, read, sleep, allowed)
        roles = site_roles(*enables)
        assert None not in roles
        assert roles.count("transmit") <= 1 and roles.count("receive") <= 1


def test_relay_ctrl_known_sites(relay_ctrl_rows):
    rows = {row[:6]: tuple(row[8:]) for row in relay_ctrl_rows[:-1]}
    # die 4 on coil 1 repeating: writes go up on site 1 from site 0, reads the other way
    assert rows[(4, 1, 8, 0, 0, 1)] == (0b010, 0b011, 0b001)
    assert rows[(4, 1, 8, 1, 0, 1)] == (0b001, 0b011, 0b010)
    # untrained, it keeps only its receiving site
    assert rows[(4, 1, 8, 0, 0, 0)] == (0b000, 0b001, 0b001)
    # die 8 on coil 2: selected for a write it receives on site 1, for a read it sends down on it
    assert rows[(8, 2, 8, 0, 0, 1)] == (0b000, 0b010, 0b010)
    assert rows[(8, 2, 8, 1, 0, 1)] == (0b010, 0b010, 0b000)
    # the controller sends writes up on site 0 and takes reads there
    assert rows[(0, 0, 8, 0, 0, 1)] == (0b001, 0b001, 0b000)
    assert rows[(0, 0, 8, 1, 0, 1)] == (0b000, 0b001, 0b001)
    # asleep, and a mismatched coil ID
    assert rows[(4, 1, 8, 0, 1, 1)] == (0, 0, 0)
    assert rows[(4, 2, 8, 0, 0, 1)] == (0, 0, 0)


def test_relay_ctrl_guard_turns_every_site_off(relay_ctrl_rows):
    *_, guard, mismatch, txen, rxen, sample = relay_ctrl_rows[-1]
    assert (guard, mismatch) == (1, 0)
    assert (txen, rxen, sample) == (0, 0, 0)


def test_site_roles_reject_every_other_combination():
    from sarcoilrelay.logicbench import site_roles

    assert site_roles(0b001, 0b011, 0b010) == ["transmit", "receive", "idle"]
    assert site_roles(0b100, 0b101, 0b001) == ["receive", "idle", "transmit"]
    # a transmitting site with its coil cut, or with its samplers clocked
    assert site_roles(0b001, 0b000, 0b000)[0] is None
    assert site_roles(0b001, 0b001, 0b001)[0] is None
    # samplers clocked on a cut coil, and a damped coil that neither sends nor samples
    assert site_roles(0b000, 0b000, 0b010)[1] is None
    assert site_roles(0b000, 0b100, 0b000)[2] is None


class Vector:
    def __init__(self, value):
        self.value = value


class Unknown:
    def __int__(self):
        raise ValueError("unresolved bits")

    def __str__(self):
        return "x" * 27


def test_site_monitor_counts_roles_and_faults():
    from types import SimpleNamespace

    from sarcoilrelay.logicbench import SiteMonitor, pack

    # die 0 transmits on site 0, die 1 receives on site 0 and transmits on site 1
    txen = pack([0b001, 0b010] + [0] * 7, 3)
    sample = pack([0b000, 0b001] + [0] * 7, 3)
    dut = SimpleNamespace(site_txen=Vector(txen), site_rxen=Vector(txen | sample),
                          site_sample=Vector(sample))
    monitor = SiteMonitor(dut)
    monitor.check()
    assert (monitor.cycles, monitor.transmitting, monitor.receiving, monitor.faults) == (1, 1, 1, 0)

    # die 8's site 2 samples with its coil cut
    dut.site_sample = Vector(sample | 1 << 26)
    monitor.check()
    dut.site_rxen = Vector(Unknown())
    monitor.check()
    assert (monitor.cycles, monitor.transmitting, monitor.faults) == (3, 1, 2)
    assert monitor.first_faults[0].startswith("cycle 2") and "x" * 27 in monitor.first_faults[1]
