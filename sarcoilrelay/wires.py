"""Every sampling margin of the lane at slow, as drawn and with each estimated wire load doubled."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners
from .spice import ROOT

CORNER = "ss_0p665v_95c"
SCALES = (1.0, 2.0)
CORES = 4
CONFIG = "signoff/relay.toml"
LIMITS = "signoff/relay.limits.toml"
OUT = ROOT / "build/wires"
TABLE = ROOT / "doc/wire_load_table.rst"
PLOT = ROOT / "doc/plots/wire_margins.png"
COMMAND = "make wires"
LOAD_PERIOD_S = 15


@dataclass(frozen=True)
class Figure:
    label: str
    bench: str
    name: str
    unit: str
    source: str


FIGURES = [
    Figure("second hop's window", "window", "hop2_ui", "UI", "transistors"),
    Figure("margin at 1e-12", "model", "margin_ui", "UI", "model"),
    Figure("strobe re-arm margin", "strobe", "rearm_margin_mv", "mV", "transistors"),
    Figure("strobe duty added a hop", "strobe", "duty_added_ps", "ps", "transistors"),
    Figure("even-to-odd clock error", "delayline", "even_odd_error_ps", "ps", "transistors"),
    Figure("delay line step", "delayline", "max_step_ps", "ps", "transistors"),
    Figure("delay line range", "delayline", "range_ps", "ps", "transistors"),
    Figure("first-lobe peak, worst bit", "rxpeak", "min_mv", "mV", "transistors"),
    Figure("Tx current at the next bit", "txcoil", "residual_pct", "%", "transistors"),
    Figure("sampler decision time at 10 mV", "sampler", "decision_ps", "ps", "transistors"),
    Figure("offset after trim", "offset", "trimmed_max_mv", "mV", "transistors"),
]

# ngspice runs that each bench keeps going at once, in the order the benches start
WORKERS = {"window": 4, "model": 2, "strobe": 2, "offset": 4, "rxpeak": 2, "delayline": 2,
           "txcoil": 1, "sampler": 1}

# not in the sign-off configuration, so run directly with the corner handed over as signoff would
OWN_BENCHES = {"sampler": "benches/sampler.py"}

LINE = re.compile(r"([A-Za-z_][\w.\[\]]*) = (.*)")
SOUND_SUMMARY = re.compile(r"\S+=\S+(, \S+=\S+)*( and \d+ more)?")


class Unread(Exception):
    """A figure that cannot be read from its run."""


def point_name(scale):
    return f"{CORNER}_wire_scale_{float(scale)}"


def log_path(out, bench, scale):
    if bench in OWN_BENCHES:
        return out / bench / point_name(scale) / "command.log"
    return out / bench / "spec" / bench / point_name(scale) / "command.log"


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# reading the runs

def read_log(path):
    """{name: printed text} of a bench's log, every line of which must be `name = value`."""
    path = Path(path)
    if not path.is_file():
        raise Unread(f"{shown(path)} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise Unread(f"{shown(path)} line {number} is not 'name = value': {line.strip()[:100]!r}")
        name, text = match[1], match[2].strip()
        if name in values and values[name] != text:
            raise Unread(f"{shown(path)} prints {name} twice, as {values[name]} and {text}")
        values[name] = text
    return values


def number(values, name, where):
    if name not in values:
        raise Unread(f"{where} printed no {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise Unread(f"{where} printed {name} = {values[name]!r}, which is not a number") from None
    if not math.isfinite(value):
        raise Unread(f"{where} printed {name} = {values[name]}")
    return value


def summaries(text, bench):
    """{scale: signoff's one-line summary of that point} from what signoff sim printed."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"{re.escape(bench)} {CORNER} wire_scale=([0-9.]+): (.*)", line.strip())
        if match:
            found[float(match[1])] = match[2]
    return found


def configured_benches(path=ROOT / CONFIG):
    with open(path, "rb") as handle:
        return {entry.get("name") for entry in tomllib.load(handle).get("bench", [])}


def collect(out, run):
    """{(bench, scale): {"values", "fault"}} for every bench of the study, read from its logs."""
    found = {}
    for bench in WORKERS:
        record = run["benches"].get(bench, {})
        said = summaries(record.get("stdout", ""), bench) if bench not in OWN_BENCHES else {}
        for scale in SCALES:
            point = {"values": {}, "fault": ""}
            found[(bench, scale)] = point
            if record.get("not_run"):
                point["fault"] = f"not run: {record['not_run']} (read as the run started)"
                continue
            try:
                if bench in OWN_BENCHES:
                    status = record.get("exit", {}).get(str(scale))
                    if status != 0:
                        raise Unread(f"{OWN_BENCHES[bench]} exited with {status}")
                else:
                    summary = said.get(scale)
                    if summary is None:
                        raise Unread(f"signoff sim printed no summary for {bench} at wire_scale {scale:g}")
                    if not SOUND_SUMMARY.fullmatch(summary):
                        raise Unread(f"signoff sim: {summary}")
                point["values"] = read_log(log_path(out, bench, scale))
            except Unread as error:
                point["fault"] = str(error)
    return found


def figures(found):
    """{(figure, scale): value}, and the reasons of those that cannot be read."""
    values, missing = {}, {}
    for figure in FIGURES:
        for scale in SCALES:
            point = found[(figure.bench, scale)]
            key = (figure.name, scale)
            if point["fault"]:
                missing[key] = point["fault"]
                continue
            where = f"{figure.bench} at wire_scale {scale:g}"
            try:
                values[key] = number(point["values"], figure.name, where)
                number(point["values"], "cpu_s", where)
            except Unread as error:
                missing[key] = str(error)
    return values, missing


# limits

def limit_rows(figure, scale, limits_text=None, config_text=None):
    """The rows of the specification, then the project's, that judge this figure at this point."""
    limits = tomllib.loads(limits_text or (ROOT / LIMITS).read_text())
    config = tomllib.loads(config_text or (ROOT / CONFIG).read_text())
    corner = next(entry for entry in limits["corner"] if entry["name"] == CORNER)
    here = dict(corner.get("params", {})) | {"vdd": corner["vdd"], "temp": corner["temp"],
                                             "wire_scale": scale}
    chosen = []
    for origin, table in (("specification", limits), ("project", config)):
        rows = [row for row in table.get("spec", []) if row.get("figure") == f"{figure.bench}.{figure.name}"
                and CORNER in row.get("corners", [CORNER])]
        # a row set at this very point stands in for those set at the corner as it is
        exact = [row for row in rows if row.get("at")
                 and all(float(here.get(name, math.nan)) == float(value) for name, value in row["at"].items())]
        plain = [row for row in rows if not row.get("at")]
        chosen += [dict(row, origin=origin) for row in exact or plain]
    return chosen


def bar_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    marks = [row["name"]] + ["stretch"] * bool(row.get("stretch")) + ["project row"] * (row["origin"] == "project")
    return f"{text} ({', '.join(marks)})"


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


# running

class Cores:
    def __init__(self, count):
        self.free = count
        self.changed = threading.Condition()

    def take(self, count):
        with self.changed:
            self.changed.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count):
        with self.changed:
            self.free += count
            self.changed.notify_all()


class LoadWatch(threading.Thread):
    def __init__(self):
        super().__init__(daemon=True)
        self.samples = []
        self.stopped = threading.Event()

    def run(self):
        while True:
            self.samples.append(os.getloadavg())
            if self.stopped.wait(LOAD_PERIOD_S):
                self.samples.append(os.getloadavg())
                return


def measured(argv, log, env=None):
    """(exit status, wall seconds, CPU seconds of the whole process tree)."""
    started = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(argv, cwd=ROOT, env=env, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, time.monotonic() - started, usage.ru_utime + usage.ru_stime


def signoff_argv(bench, parallel):
    sweep = ",".join(f"{scale:g}" for scale in SCALES)
    return ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--at", f"wire_scale={sweep}",
            "-j", str(parallel), "--out", f"build/wires/{bench}"]


def own_environment(scale, folder):
    """The corner at this wire load as signoff hands it to a command bench."""
    corner = corners.corners()[CORNER]
    params = dict(corner["params"]) | {"wire_scale": scale}
    header = folder / "header.spice"
    header.write_text(corners.header(CORNER, wire_scale=scale))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build/xschem" / f"{cell}.spice").read_text()
                               for cell in corners_cells()))
    told = {"corner": CORNER, "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "seed": "", "header": header, "netlist": netlist, "dir": folder} | params
    return os.environ | {f"SIGNOFF_{name.upper()}": str(value) for name, value in told.items()} | {
        "PYTHONPATH": str(ROOT), "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}


def corners_cells():
    with open(ROOT / CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def jobs(out, configured):
    """(bench, cores held, work) in the order they start; work() fills the bench's record."""
    planned, records = [], {}
    for bench, workers in WORKERS.items():
        record = records[bench] = {}
        if bench in OWN_BENCHES:
            record |= {"argv": {}, "exit": {}, "wall_s": {}, "call_cpu_s": {}}
            for scale in SCALES:
                planned.append((bench, workers, own_job(out, bench, scale, record)))
            continue
        if bench not in configured:
            record["not_run"] = f"{CONFIG} has no [[bench]] {bench}"
            continue
        parallel = max(1, min(len(SCALES), CORES // workers))
        planned.append((bench, workers * parallel, signoff_job(out, bench, parallel, record)))
    return planned, records


def signoff_job(out, bench, parallel, record):
    def work():
        argv = signoff_argv(bench, parallel)
        log = out / f"{bench}.signoff.log"
        status, wall, cpu = measured(argv, log)
        record.update(argv=" ".join(argv), exit=status, wall_s=wall, call_cpu_s=cpu,
                      stdout=log.read_text(errors="replace"))
    return work


def own_job(out, bench, scale, record):
    def work():
        folder = out / bench / point_name(scale)
        folder.mkdir(parents=True, exist_ok=True)
        argv = [sys.executable, OWN_BENCHES[bench], CORNER, "--folder", str(folder / "work")]
        status, wall, cpu = measured(argv, folder / "command.log", own_environment(scale, folder))
        key = str(scale)
        record["argv"][key] = (f"SIGNOFF_HEADER={shown(folder / 'header.spice')} (wire_scale={scale:g}) "
                               + " ".join([Path(sys.executable).name, *argv[1:]]))
        record["exit"][key], record["wall_s"][key], record["call_cpu_s"][key] = status, wall, cpu
    return work


def run_all(out):
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    planned, records = jobs(out, configured_benches())
    head, at_start = commit(), changed_files()
    cores, watch = Cores(CORES), LoadWatch()
    started = time.time()
    watch.start()
    threads, errors = [], []
    for bench, width, work in planned:
        cores.take(width)

        def body(work=work, width=width, bench=bench):
            try:
                entry = {"started": time.time(), "changed": changed_files()}
                records[bench].setdefault("runs", []).append(entry)
                work()
                entry["ended"] = time.time()
            except Exception as error:  # a run that cannot start leaves its bench unread
                errors.append(f"{bench}: {error}")
            finally:
                cores.give(width)

        thread = threading.Thread(target=body)
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    watch.stopped.set()
    watch.join()
    run = {"commit": head, "changed": changed_files(), "changed_at_start": at_start, "started": started,
           "wall_s": time.time() - started, "load": watch.samples, "cores": os.cpu_count(),
           "benches": records, "errors": errors}
    (out / "run.json").write_text(json.dumps(run, indent=1))
    return run


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    return head + "+dirty" * bool(changed_files())


def changed_files():
    lines = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.splitlines()
    return [line[3:] for line in lines if line.strip()]


# writing

def decimals(text):
    mantissa = text.lower().split("e")[0]
    return len(mantissa.split(".")[1]) if "." in mantissa else 0


def change_text(figure, found, values):
    drawn, doubled = values[(figure.name, 1.0)], values[(figure.name, 2.0)]
    places = max(decimals(found[(figure.bench, scale)]["values"][figure.name]) for scale in SCALES)
    text = f"{doubled - drawn:+.{places}f} {figure.unit}"
    if drawn:
        text += f" ({100 * (doubled - drawn) / abs(drawn):+.0f} %)"
    return text


def cell(text):
    return str(text).replace("\n", " ")


def tree_text(when, changed):
    if not changed:
        return f"{when} the work tree was clean."
    return f"{when} the work tree differed from the commit in " + ", ".join(f"``{name}``" for name in changed) + "."


def load_text(run):
    ones = [sample[0] for sample in run["load"]]
    last = run["load"][-1]
    return (f"The one-minute load average, read every {LOAD_PERIOD_S} s, ran from {min(ones):.1f} to "
            f"{max(ones):.1f} (mean {sum(ones) / len(ones):.1f}) on {run['cores']} cores, and stood at "
            f"{last[0]:.1f}, {last[1]:.1f} and {last[2]:.1f} over 1, 5 and 15 minutes at the end.")


def table(run, found, values, missing, limits=None, from_logs=False):
    limits = limits or {}
    when = time.strftime("%Y-%m-%d %H:%M", time.localtime(run["started"]))
    changed = run["changed"]
    opening = [f"Generated by ``{COMMAND}`` (``python -m sarcoilrelay.wires``); edits are overwritten. The "
               f"runs were made on commit {run['commit']}, started {when} and took {run['wall_s']:.0f} s of "
               f"wall time. " + load_text(run)]
    if from_logs:
        opening[0] += (" This table was written again from that run's logs by ``python -m sarcoilrelay.wires "
                       "--from-logs``, which runs nothing.")
    if "changed_at_start" in run:
        opening.append(tree_text("At the start", run["changed_at_start"]))
        for bench, record in run["benches"].items():
            for entry in record.get("runs", []):
                if entry["changed"] != run["changed_at_start"]:
                    minutes = (entry["started"] - run["started"]) / 60
                    opening.append(tree_text(f"When ``{bench}`` started, {minutes:.0f} minutes in,",
                                             entry["changed"]))
    if changed:
        opening.append(tree_text("At the end of the run", changed))
    opening.append(f"Every figure is at {CORNER}, once with the estimated wire load of every local net as "
                   "drawn (wire_scale 1, 0.15 fF) and once doubled (wire_scale 2). Each signoff bench ran as "
                   f"``{' '.join(signoff_argv('BENCH', 'N'))}``, both loads in one call. The sampler bench, "
                   "which is not in the sign-off configuration, ran on its own with the corner's header at "
                   "each load handed over through ``SIGNOFF_HEADER``. CPU seconds are those each run printed "
                   "(``cpu_s``).")
    lines = ["Wire loads doubled at slow: table", "=================================", ""]
    for paragraph in opening:
        lines += textwrap.wrap(paragraph, 100, break_on_hyphens=False, break_long_words=False) + [""]
    lines += [".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - Figure",
              "     - Bench",
              "     - Drawn",
              "     - Doubled",
              "     - Change",
              "     - Limit at slow",
              "     - Against the limit, drawn / doubled",
              "     - CPU s, drawn / doubled",
              "     - From"]
    for figure in FIGURES:
        shown_values, cpu = [], []
        for scale in SCALES:
            key = (figure.name, scale)
            if key in values:
                shown_values.append(f"{found[(figure.bench, scale)]['values'][figure.name]} {figure.unit}")
                cpu.append(found[(figure.bench, scale)]["values"]["cpu_s"])
            else:
                shown_values.append("not run" if missing[key].startswith("not run") else "not read")
                cpu.append("none")
        both = all((figure.name, scale) in values for scale in SCALES)
        rows = limits.get(figure.name, {})
        bars = []
        for row in {row["name"]: row for scale in SCALES for row in rows.get(scale, [])}.values():
            applies = [scale for scale in SCALES if any(other["name"] == row["name"] for other in rows.get(scale, []))]
            bars.append(bar_text(row) + ("" if len(applies) == len(SCALES) else
                                         f", at wire_scale {applies[0]:g}"))
        verdicts = []
        for scale in SCALES:
            key = (figure.name, scale)
            if not rows.get(scale):
                verdicts.append("no limit")
            elif key not in values:
                verdicts.append("not judged")
            else:
                verdicts.append("met" if all(within(row, values[key]) for row in rows[scale]) else "missed")
        lines += [f"   * - {figure.label}",
                  f"     - ``{figure.bench}``",
                  f"     - {shown_values[0]}",
                  f"     - {shown_values[1]}",
                  f"     - {change_text(figure, found, values) if both else 'none'}",
                  f"     - {cell('; '.join(bars) or 'none at this corner')}",
                  f"     - {' / '.join(verdicts)}",
                  f"     - {cpu[0]} / {cpu[1]}",
                  f"     - {figure.source}"]
    if missing:
        lines += ["", "Figures that could not be read:", ""]
        for (name, scale), reason in missing.items():
            lines.append(f"- ``{name}`` at wire_scale {scale:g}: {cell(reason)}")
    lines += ["", "Runs:", "",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - Bench",
              "     - Cores held",
              "     - Wall s",
              "     - CPU s of the whole call",
              "     - Exit status"]
    for bench, record in run["benches"].items():
        if record.get("not_run"):
            lines += [f"   * - ``{bench}``", "     - none", "     - not run", "     - not run",
                      f"     - not run: {cell(record['not_run'])} (read as the run started)"]
        elif bench in OWN_BENCHES:
            for scale in SCALES:
                key = str(scale)
                lines += [f"   * - ``{bench}`` at wire_scale {scale:g}", f"     - {WORKERS[bench]}",
                          f"     - {record['wall_s'][key]:.0f}", f"     - {record['call_cpu_s'][key]:.0f}",
                          f"     - {record['exit'][key]}"]
        else:
            held = re.search(r"-j (\d+)", record["argv"])[1]
            lines += [f"   * - ``{bench}``, both loads", f"     - {WORKERS[bench] * int(held)} (``-j {held}``)",
                      f"     - {record['wall_s']:.0f}", f"     - {record['call_cpu_s']:.0f}",
                      f"     - {record['exit']}"]
    lines += ["", "``signoff sim`` exits 1 when a binding row of its bench is missed at either load, so an exit",
              "status of 1 with both points read is a missed row, not a failed run."]
    return "\n".join(lines) + "\n"


def plot(values, limits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels, drawn, doubled = [], [], []
    for figure in FIGURES:
        rows = [row for row in limits.get(figure.name, {}).get(1.0, []) if not row.get("stretch")]
        bar = next((row.get("min", row.get("max")) for row in rows), None)
        scale = bar or values.get((figure.name, 1.0))
        sense = ("at least" if "min" in rows[0] else "at most") if rows else "drawn value"
        labels.append(f"{figure.label}\n({figure.bench}, 1 = {sense} {scale:g} {figure.unit})"
                      if scale else f"{figure.label}\n({figure.bench}, not run)")
        for series, load in ((drawn, 1.0), (doubled, 2.0)):
            value = values.get((figure.name, load))
            series.append(value / scale if value is not None and scale else math.nan)
    figure, axes = plt.subplots(figsize=(7.5, 6.2), dpi=90)
    rows = range(len(labels))
    axes.barh([row - 0.2 for row in rows], drawn, height=0.38, label="drawn (wire_scale 1)", color="#4a7bb7")
    axes.barh([row + 0.2 for row in rows], doubled, height=0.38, label="doubled (wire_scale 2)", color="#d9823b")
    for row, (one, two) in enumerate(zip(drawn, doubled)):
        if math.isnan(one) and math.isnan(two):
            axes.text(0.05, row, "not run", va="center", fontsize=8)
    axes.axvline(1.0, color="black", linewidth=0.8)
    axes.set_yticks(list(rows), labels, fontsize=7)
    axes.set_ylim(len(labels) - 0.4, -0.6)
    axes.set_xlabel("figure over its limit at slow, or over its drawn value where it has none")
    axes.set_title(f"Margins at {CORNER}, wire loads as drawn and doubled", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def all_limits():
    return {figure.name: {scale: limit_rows(figure, scale) for scale in SCALES} for figure in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from-logs", action="store_true",
                        help="write the table and plot from the last run's logs, running nothing")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    if args.from_logs:
        run = json.loads((args.out / "run.json").read_text())
    else:
        run = run_all(args.out)
    found = collect(args.out, run)
    values, missing = figures(found)
    limits = all_limits()
    TABLE.write_text(table(run, found, values, missing, limits, args.from_logs))
    plot(values, limits, PLOT)
    print(f"wrote {shown(TABLE)} and {shown(PLOT)}")

    for error in run.get("errors", []):
        print(f"wires: {error}", file=sys.stderr)
    for (name, scale), reason in missing.items():
        print(f"wires: missing {name} at wire_scale {scale:g}: {reason}", file=sys.stderr)
    return 1 if missing or run.get("errors") else 0


if __name__ == "__main__":
    sys.exit(main())
