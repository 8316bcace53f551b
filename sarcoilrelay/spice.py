"""ngspice runs in their own folders, and the binary raw files they write."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def kit_path(relative):
    """A file of the ASAP7 kit under $PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is unset: set it to the folder that holds asap7")
    path = Path(root) / "asap7" / relative
    if not path.exists():
        raise SimulationError(f"{path} is missing: PDK_ROOT must hold the ASAP7 kit")
    return path


class SimulationError(RuntimeError):
    pass


def bench_main(name, main):
    """Run a bench's main(); a failed simulation or an unreadable figure exits 1 with its reason."""
    try:
        status = main()
    except (SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status or 0)


def cpu_seconds():
    """CPU time of every finished child process: the ngspice runs of this bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu_seconds():
    """CPU time of the bench's own Python process, beside its children's."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def spiceinit(folder):
    # one thread a run; parallel runs go in separate folders
    text = f"set num_threads=1\nset filetype=binary\nosdi {kit_path('models/osdi/bsimcmg.osdi')}\n"
    Path(folder, ".spiceinit").write_text(text)


def run(deck, folder, name="run"):
    """Run one deck in batch mode in folder; return the parsed raw file.

    The deck must write no raw file of its own; we pass -r. A run that stops
    early, prints an error or leaves a short raw file raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    if raw_path.exists():
        raw_path.unlink()
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", "-r", raw_path.name, deck_path.name],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    check_log(text, proc.returncode, log_path)
    return read_raw(raw_path)


ERROR_PATTERNS = [
    r"^\s*Error", r"error:", r"Timestep too small", r"simulation\(s\) aborted",
    r"singular matrix", r"no such vector", r"could not find", r"unknown subckt",
    r"doAnalyses: TRAN", r"Unable to find definition",
]


def check_log(text, returncode, where="ngspice"):
    for pattern in ERROR_PATTERNS:
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            line = text[max(0, match.start() - 200): match.end() + 200]
            raise SimulationError(f"{where}: {line.strip()}")
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with {returncode}")


def read_raw(path):
    """Read an ngspice binary raw file into {name: array}; fails on a short file."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in header:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_vars = True
    flags = fields.get("flags", "real")
    nvars = int(fields["no. variables"])
    npoints = int(fields["no. points"])
    if len(names) != nvars:
        raise SimulationError(f"{path}: {len(names)} names for {nvars} variables")
    width = 16 if "complex" in flags else 8
    body = data[marker + len(b"Binary:\n"):]
    need = nvars * npoints * width
    if npoints == 0 or len(body) < need:
        raise SimulationError(f"{path}: truncated, {len(body)} of {need} bytes")
    values = np.frombuffer(body[:need], dtype=np.complex128 if width == 16 else np.float64)
    values = values.reshape(npoints, nvars)
    return {name: values[:, i].copy() for i, name in enumerate(names)}


# solver settings tried, in order, when a transient stalls; each is one more run, never a pass
FALLBACKS = ["method=gear", "method=gear reltol=3e-4", "reltol=1e-4 abstol=1e-10 chgtol=1e-16"]


def run_stalled_again(deck, folder, name="run"):
    """run(), then again under each fallback solver setting while the time step collapses."""
    try:
        return run(deck, folder, name)
    except SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        failure = error
    for attempt, options in enumerate(FALLBACKS, start=1):
        patched = re.sub(r"^\.tran", f".option {options}\n.tran", deck, count=1, flags=re.M)
        try:
            return run(patched, folder, f"{name}_retry{attempt}")
        except SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            failure = error
    raise failure


def settled_transient(state, saves, max_step, stop):
    """A leaf bench's closing lines: every node's level as a .nodeset, the solver options, the
    saved vectors and a transient at a fixed maximum step.

    Without a guess at every node the operating point falls back on gmin stepping, which reports
    the load gates' internal nodes singular on the way.
    """
    return [".nodeset " + " ".join(f"v({node})={value:.4g}" for node, value in state.items()),
            ".options abstol=1e-9 vntol=1e-5 klu",
            ".save " + " ".join(saves),
            f".tran {max_step} {stop * 1e12:.0f}p 0 {max_step}",
            ".end"]


def require_end(raw, tstop, where="ngspice"):
    # an aborted transient can still exit 0, so check that time reached the end
    time = raw.get("time")
    if time is None or len(time) < 2 or time[-1] < tstop * (1 - 1e-6):
        end = "nothing" if time is None or len(time) == 0 else f"{time[-1]:.4g} s"
        raise SimulationError(f"{where}: transient reached {end} of {tstop:.4g} s")
