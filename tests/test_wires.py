import pytest

from sarcoilrelay import wires

CORNER = wires.CORNER


def signoff_output(bench, summary="hop2_ui=0.28, cpu_s=1000"):
    return "\n".join(f"{bench} {CORNER} wire_scale={scale}: {summary}" for scale in wires.SCALES) + "\n"


def write_point(out, bench, scale, text):
    path = wires.log_path(out, bench, scale)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def fake_run(out, logs, configured=("window",)):
    """A run record of every bench: those with logs read, the others marked not run."""
    benches = {}
    for bench in wires.WORKERS:
        if bench in logs:
            for scale, text in zip(wires.SCALES, logs[bench]):
                write_point(out, bench, scale, text)
            if bench in wires.OWN_BENCHES:
                each = {str(scale): 0 for scale in wires.SCALES}
                benches[bench] = {"exit": each, "wall_s": each, "call_cpu_s": each}
            else:
                benches[bench] = {"stdout": signoff_output(bench), "exit": 1, "wall_s": 1.0,
                                  "call_cpu_s": 1.0, "argv": " ".join(wires.signoff_argv(bench, 1))}
        else:
            benches[bench] = {"not_run": f"{wires.CONFIG} has no [[bench]] {bench}"}
    return {"benches": benches}


# log lines

def test_log_reads_every_line(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("hop2_ui = 0.280\ncodes_inferred = 18 19 20\n\ncpu_s = 1028.0\n")
    values = wires.read_log(path)
    assert wires.number(values, "hop2_ui", "window") == pytest.approx(0.28)
    assert values["codes_inferred"] == "18 19 20"


def test_unparsed_line_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("hop2_ui = 0.280\nTraceback (most recent call last):\ncpu_s = 10\n")
    with pytest.raises(wires.Unread, match="line 2"):
        wires.read_log(path)


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("window2_ui = 0.272\ncpu_s = 10\n")
    with pytest.raises(wires.Unread, match="printed no hop2_ui"):
        wires.number(wires.read_log(path), "hop2_ui", "window")


def test_figure_that_is_no_number_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("hop2_ui = none\n")
    with pytest.raises(wires.Unread, match="not a number"):
        wires.number(wires.read_log(path), "hop2_ui", "window")


def test_missing_log_fails(tmp_path):
    with pytest.raises(wires.Unread, match="missing"):
        wires.read_log(tmp_path / "command.log")


# a whole study

def test_unrun_bench_is_missing_and_never_a_number(tmp_path):
    logs = {"window": ["hop2_ui = 0.280\ncpu_s = 1028.0\n", "hop2_ui = 0.249\ncpu_s = 2125.0\n"]}
    run = fake_run(tmp_path, logs)
    found = wires.collect(tmp_path, run)
    values, missing = wires.figures(found)
    assert values[("hop2_ui", 2.0)] == pytest.approx(0.249)
    assert ("trimmed_max_mv", 1.0) in missing and ("trimmed_max_mv", 2.0) in missing
    assert missing[("trimmed_max_mv", 1.0)].startswith("not run")
    run |= {"commit": "abc1234", "changed": [], "started": 0.0, "wall_s": 1.0, "cores": 8,
            "load": [(1.0, 1.0, 1.0)]}
    text = wires.table(run, found, values, missing)
    row = text.split("* - offset after trim")[1].split("* - ")[0]
    assert "not run" in row and "met" not in row
    assert not any(character.isdigit() for character in row.split("- ``offset``")[1].split("- transistors")[0])


def test_failed_point_is_not_read(tmp_path):
    logs = {"window": ["hop2_ui = 0.280\ncpu_s = 1028.0\n", "hop2_ui = 0.249\ncpu_s = 2125.0\n"]}
    run = fake_run(tmp_path, logs)
    run["benches"]["window"]["stdout"] = (
        f"window {CORNER} wire_scale=1.0: hop2_ui=0.28, cpu_s=1028\n"
        f"window {CORNER} wire_scale=2.0: the command of bench window exited with 1: two spans; see x\n")
    values, missing = wires.figures(wires.collect(tmp_path, run))
    assert ("hop2_ui", 1.0) in values
    assert "exited with 1" in missing[("hop2_ui", 2.0)]


def test_limits_follow_the_point():
    window = next(figure for figure in wires.FIGURES if figure.name == "hop2_ui")
    drawn = [row["name"] for row in wires.limit_rows(window, 1.0)]
    doubled = [row["name"] for row in wires.limit_rows(window, 2.0)]
    assert drawn == ["window_slow"]
    assert doubled == ["window_wires_doubled"]
