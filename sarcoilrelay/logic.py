"""The relay logic on Icarus: build, the cocotb cases on the model, the reset test, and train()."""
import json
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["relay_pkg", "prbs7_gen", "prbs7_chk", "offset_cal", "line_cal", "deskew", "gearbox",
       "sideband", "relay_ctrl", "sequencer", "regs", "relay_die", "deserialiser"]
TOPS = ["relay_die", "deserialiser"]
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
STACK = ROOT / "sim" / "relay_stack.sv"
RESET_BENCH = ROOT / "sim" / "reset_tb.sv"
# cocotb tests, and the cases each records
TESTS = {
    "trained_stack": ["write_read_training", "spans_and_framing", "sleep_and_wake",
                      "site_enables", "wrong_copy", "ui_crossing", "fine_pass"],
    "faulty_stack": ["no_passing_code", "flags_over_sideband"],
    "offset_out_of_range": ["offset_out_of_range"],
    "temperature_retraining": ["temperature_retraining"],
    "strobe_stopped": ["strobe_stopped"],
    "trim_order": ["strobe_trim_order"],
}
DIES = 8
FLAGS = {
    "cal_done": 0, "offset_range": 1, "line_edges": 2, "write_no_input": 3, "write_no_pass": 4,
    "write_frame": 5, "read_no_input": 6, "read_no_pass": 7, "read_frame": 8, "temperature": 9,
    "write_trained": 10, "read_trained": 11, "sleep": 12, "id_mismatch": 13, "slot_timeout": 14,
    "strobe_trim": 15,
}
WRITE_FAULTS = ("offset_range", "write_no_input", "write_no_pass", "write_frame", "slot_timeout")
FAULTS = WRITE_FAULTS + ("line_edges", "strobe_trim", "read_no_input", "read_no_pass",
                         "read_frame")


def run_cases(parameters_path, folder, tests):
    """Run cocotb tests of sarcoilrelay.logicbench on Icarus; return one record per case.

    A case that left no record (a crash, a time-out) comes back failed with the reason."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters_path = Path(parameters_path).resolve()
    if not parameters_path.is_file():
        raise ValueError(f"{parameters_path}: no parameters file")
    results = folder / "results.jsonl"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=SOURCES + [STACK], hdl_toplevel="relay_stack", build_dir=folder / "build",
                 timescale=("1ns", "1ps"), log_file=folder / "build.log")
    env = {"RELAY_PARAMETERS": str(parameters_path), "LOGIC_RESULTS": str(results),
           "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    try:
        runner.test(test_module="sarcoilrelay.logicbench", hdl_toplevel="relay_stack",
                    build_dir=folder / "build", test_dir=folder, testcase=list(tests),
                    extra_env=env, log_file=folder / "cases.log", seed=1)
    except SystemExit:
        pass
    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry
    cases = [case for test in tests for case in TESTS.get(test, [test])]
    for case in cases:
        records.setdefault(case, {"case": case, "passed": False,
                                  "detail": f"left no result (see {folder / 'cases.log'})"})
    return [records[case] for case in cases]


def reset_test(folder, unknown_input=False):
    """The plain SystemVerilog reset test; returns (failures, cycles checked)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset.vvp"
    defines = ["-DUNKNOWN_INPUT"] if unknown_input else []
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(binary), *map(str, SOURCES),
                    str(RESET_BENCH)], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    failures = re.search(r"^reset_failures = (\d+)$", run.stdout, re.M)
    cycles = re.search(r"^reset_cycles = (\d+)$", run.stdout, re.M)
    if run.returncode or not failures or not cycles:
        raise ValueError(f"reset test printed no result:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return int(failures.group(1)), int(cycles.group(1))


def flagged(value, names):
    return [name for name in names if value >> FLAGS[name] & 1]


def train(parameters_path, folder):
    """Train the stack on the model at one corner; what the logic found, by die.

    The dictionary comes back whenever the case left a summary. Its training_us is None when
    training did not finish or a die below the top one flagged a fault, and write_trained says by
    die whether the die's write codes trained without a flag, so that the lower dies can be used
    alone when the upper ones fail."""
    record = run_cases(parameters_path, folder, ["train"])[0]
    summary = record.get("summary")
    if not summary:
        raise ValueError(f"logic training on {parameters_path}: {record['detail']}")
    try:
        result = {name: {int(die): value for die, value in summary[name].items()}
                  for name in ("codes", "read_codes", "trims", "tau_tap", "codes_per_ui",
                               "strobe_trim", "flags")}
    except (KeyError, AttributeError, ValueError) as error:
        raise ValueError(f"logic training on {parameters_path}: garbled summary ({error})") from None
    flags = result["flags"]

    # a die without a strobe leaves no summary
    result["write_trained"] = {die: die in flags and bool(flags[die] >> FLAGS["write_trained"] & 1)
                               and not flagged(flags[die], WRITE_FAULTS)
                               for die in range(1, DIES + 1)}
    # the controller has no read receiver on the bench, and the top die no read slot
    faults = {die: flagged(flags[die], FAULTS if die < DIES
                           else WRITE_FAULTS + ("line_edges", "strobe_trim"))
              if die in flags else ["no_strobe"] for die in range(1, DIES + 1)}
    result["faults"] = {die: names for die, names in faults.items() if names}
    finished = record["passed"] and record.get("training_us") is not None
    below_top = [die for die in result["faults"] if die < DIES]
    result["training_us"] = record["training_us"] if finished and not below_top else None
    result["detail"] = record["detail"]
    return result


def synthesis_check(folder, top="relay_die"):
    """Generic yosys synthesis of the RTL; cell counts by type.

    Raises ValueError on a latch, on a cell that is not one of yosys's own gates or flip-flops (an
    unresolved module), or on a failed run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "synth.log"
    sources = " ".join(str(path) for path in SOURCES)
    script = (f"read_slang {sources} --top {top}; synth -top {top}; check -assert; "
              f"tee -o {folder / 'stat.txt'} stat")
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True,
                         text=True)
    if run.returncode:
        raise ValueError(f"yosys failed on the RTL:\n{run.stderr[-2000:]}{run.stdout[-2000:]}")
    cells = {}
    for line in (folder / "stat.txt").read_text().splitlines():
        match = re.match(r"^\s+(\d+)\s+(\S+)\s*$", line)
        if match and match.group(2).startswith("$"):
            cells[match.group(2)] = int(match.group(1))
    if not cells:
        raise ValueError(f"no cells in {folder / 'stat.txt'}")
    latches = [name for name in cells if "LATCH" in name.upper()]
    if latches:
        raise ValueError(f"latches in the synthesised logic: {latches}")
    unknown = [name for name in cells if not re.match(r"^\$_(AND|OR|XOR|XNOR|NAND|NOR|ANDNOT|"
                                                      r"ORNOT|NOT|MUX|BUF|S?DFFC?E?_\w+)_$", name)]
    if unknown:
        raise ValueError(f"cells that are no generic gate or flip-flop: {unknown}")
    return cells


if __name__ == "__main__":
    import sys

    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/logic/synth")
    for top in TOPS:
        cells = synthesis_check(folder / top, top)
        print(f"{top}: {sum(cells.values())} cells, no latch")
        for name, count in sorted(cells.items()):
            print(f"  {name} {count}")
