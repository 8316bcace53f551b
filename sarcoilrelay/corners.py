"""Corner headers for benches run outside signoff, from the locked limits."""
import os
import tomllib

from .spice import PDK_ROOT, ROOT

LIMITS = ROOT / "signoff/relay.limits.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def header(name, **overrides):
    corner = corners()[name]
    params = dict(corner.get("params", {}))
    params.update(overrides)
    lines = [f"* {name}",
             f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL_FILES[corner['process']]}",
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
