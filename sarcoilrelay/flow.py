"""Logic through the stock OpenROAD flow, and its timing at each library corner."""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMING = ROOT / "flow" / "timing.tcl"
CONFIGS = {"relay_die": ROOT / "flow" / "config.mk",
           "deserialiser": ROOT / "flow" / "deserialiser.mk"}
CONFIG = CONFIGS["relay_die"]
# the kit's own lists, so that the check reads its corners whatever the flow repaired at
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
FIGURES = ("setup_slack_ps", "hold_slack_ps", "setup_violating_endpoints",
           "hold_violating_endpoints", "slew_violations", "capacitance_violations")
CHECKS = ("unconstrained_endpoints", "unclocked_registers", "combinational_loops")
# check_setup's own first lines, as OpenSTA words them
CHECK_LINES = {"unconstrained_endpoints": r"unconstrained endpoints?",
               "unclocked_registers": r"unclocked register/latch pins?",
               "combinational_loops": r"combinational loops? in the design"}
THREADS = min(8, os.cpu_count() or 1)
# The router's and the placer's threads sleep at a barrier instead of spinning: beside the
# simulations of a whole sign-off run a spinning thread burns a core that a simulation could use.
ENVIRONMENT = {"OMP_WAIT_POLICY": "PASSIVE"}


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise ValueError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    return Path(home)


def make_command(work, *targets, design="relay_die", cores=None):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIGS[design]}",
            f"RELAY_ROOT={ROOT}", f"WORK_HOME={Path(work).resolve()}",
            f"NUM_CORES={cores or THREADS}", *targets]


def folders(work, design="relay_die"):
    tail = Path("asap7") / design / "base"
    work = Path(work).resolve()
    return {name: work / name / tail for name in ("results", "reports", "logs")}


def run_flow(work, design="relay_die", cores=None):
    """Synthesis to the final routed database; the make log lands in work/make.log."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "make.log"
    with open(log, "w") as handle:
        done = subprocess.run(make_command(work, "finish", design=design, cores=cores),
                              stdout=handle, stderr=subprocess.STDOUT,
                              env=dict(os.environ, **ENVIRONMENT))
    if done.returncode:
        tail = log.read_text(errors="replace")[-3000:]
        raise ValueError(f"the flow stopped with status {done.returncode} ({log}):\n{tail}")
    results = folders(work, design)["results"]
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise ValueError(f"the flow left no {results / name}")


def flow_variable(work, name, design="relay_die"):
    """A variable as the flow's make sees it with this design's configuration."""
    done = subprocess.run(make_command(work, f"print-{name}", design=design), capture_output=True,
                          text=True)
    match = re.search(rf"^{name}: (.*)$", done.stdout, re.M)
    if done.returncode or not match or not match.group(1).split():
        raise ValueError(f"the flow gave no {name}:\n{done.stdout[-1000:]}{done.stderr[-1000:]}")
    return match.group(1).split()


def parse_figures(text, names=FIGURES):
    figures = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        if not match:
            raise ValueError(f"the timing run printed no {name}")
        figures[name] = float(match.group(1))
    return figures


def parse_checks(text):
    """Counts of check_setup's checks, each matched against the report check_setup printed."""
    figures = parse_figures(text, CHECKS)
    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not section:
        raise ValueError("the timing run printed no check_setup report")
    reported = dict.fromkeys(CHECKS, 0)
    for line in section.group(1).splitlines():
        if not line.strip() or line.startswith("  "):
            continue
        match = re.fullmatch(r"Warning: There (?:is|are) (\d+) (.*)\.", line.strip())
        names = [name for name, words in CHECK_LINES.items()
                 if match and re.fullmatch(words, match.group(2))]
        if not names:
            raise ValueError(f"unread check_setup line: {line!r}")
        reported[names[0]] += int(match.group(1))
    for name in CHECKS:
        if reported[name] != figures[name]:
            raise ValueError(f"{name} = {figures[name]:g}, but check_setup reports "
                             f"{reported[name]}")
    return figures


def time_corner(work, corner, design="relay_die"):
    """Slack, electrical rule violators and check_setup's counts at one library corner, alone in
    its session."""
    results = folders(work, design)["results"]
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SDC=str(results / "6_final.sdc"),
                       FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_LIBS=" ".join(flow_variable(work, CORNERS[corner], design)))
    log = Path(work) / f"timing_{corner}.log"
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
                          capture_output=True, text=True, env=environment)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ValueError(f"the timing run at {corner} stopped ({log}):\n{done.stderr[-2000:]}")
    return parse_figures(done.stdout) | parse_checks(done.stdout)


def metric(path, key):
    """One figure from the flow's own metrics file of a step; a missing one is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"the flow left no metrics file {path}")
    figures = json.loads(path.read_text())
    if key not in figures:
        raise ValueError(f"{path}: no {key}")
    return figures[key]


def routed_figures(work, design="relay_die"):
    """Routing DRC violations, nets breaking the antenna rule, the cell count and area."""
    logs = folders(work, design)["logs"]
    return {"drc_violations": int(metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")),
            "antenna_nets": int(metric(logs / "5_2_route.json",
                                       "detailedroute__antenna__violating__nets")),
            "cells": int(metric(logs / "6_report.json", "finish__design__instance__count__stdcell")),
            "cell_area_um2": float(metric(logs / "6_report.json",
                                          "finish__design__instance__area__stdcell")),
            "core_area_um2": float(metric(logs / "6_report.json", "finish__design__core__area"))}


def picture(work, path, size=500):
    """The flow's own image of the routed design, cut down for the documents."""
    from PIL import Image

    source = folders(work)["reports"] / "final_all.webp.png"
    if not source.is_file():
        raise ValueError(f"the flow left no image at {source}")
    image = Image.open(source).convert("RGB")
    image.thumbnail((size, size))
    image.quantize(colors=64).save(path, optimize=True)


if __name__ == "__main__":
    import sys

    picture(sys.argv[1], sys.argv[2])
