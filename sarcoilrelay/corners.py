"""Corner headers for benches run outside signoff, from the locked limits."""
import os
import tomllib

from .spice import ROOT, kit_path

LIMITS = ROOT / "signoff/relay.limits.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Crossings of the specification's ranges, run once outside signoff: slow and cold, fast and hot at
# low supply, and the passives' spread against the transistors'.
CROSSED = [
    {"name": "ss_0p665v_0c", "process": "ss", "vdd": 0.665, "temp": 0,
     "params": {"res_scale": 1.2, "cap_scale": 1.2, "wire_scale": 1.0, "rate_gbps": 8}},
    {"name": "ff_0p665v_95c", "process": "ff", "vdd": 0.665, "temp": 95,
     "params": {"res_scale": 0.8, "cap_scale": 0.8, "wire_scale": 1.0, "rate_gbps": 8}},
    {"name": "ss_0p665v_95c_rc0p8", "process": "ss", "vdd": 0.665, "temp": 95,
     "params": {"res_scale": 0.8, "cap_scale": 0.8, "wire_scale": 1.0, "rate_gbps": 8}},
    {"name": "ff_0p735v_0c_rc1p2", "process": "ff", "vdd": 0.735, "temp": 0,
     "params": {"res_scale": 1.2, "cap_scale": 1.2, "wire_scale": 1.0, "rate_gbps": 8}},
]


def corners():
    """The locked corners, then the crossed ones."""
    with open(LIMITS, "rb") as handle:
        locked = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    return {**locked, **{c["name"]: c for c in CROSSED}}


def header(name, **overrides):
    corner = corners()[name]
    params = dict(corner.get("params", {}))
    params.update(overrides)
    lines = [f"* {name}",
             f".include {kit_path('models/ngspice/' + MODEL_FILES[corner['process']])}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def from_environment():
    """The corner that signoff passes to a command bench, as a dict."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "RES_SCALE", "CAP_SCALE",
             "WIRE_SCALE", "RATE_GBPS", "SEED"]
    env = {name.lower(): os.environ.get(f"SIGNOFF_{name}") for name in names}
    missing = [name for name in ("corner", "vdd", "temp") if not env[name]]
    if missing:
        raise RuntimeError(f"not run by signoff: SIGNOFF_{missing[0].upper()} is unset")
    return env
