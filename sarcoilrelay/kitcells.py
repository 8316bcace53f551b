"""Kit standard cells as simulation netlists, devices renamed for the OSDI models."""
import re

from .spice import kit_path

CELLS = "netlist/asap7sc7p5t_28_L.sp"


def _subckts(text):
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", text, re.M | re.S | re.I):
        blocks[match.group(1)] = match.group(0)
    return blocks


def netlist(names):
    """SPICE text for the named kit cells and the parasitic subcircuits they call."""
    blocks = _subckts(kit_path(CELLS).read_text())
    wanted, order = list(names), []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in blocks:
            raise KeyError(f"{name} is not a cell of {CELLS}")
        order.append(name)
        for call in re.finditer(r"^x\S*\s.*?(\S+)\s*$", _joined(blocks[name]), re.M | re.I):
            wanted.append(call.group(1))
    text = "".join(blocks[name] for name in reversed(order))
    # the kit writes M devices with W; the OSDI BSIM-CMG models need N and take nfin only
    text = re.sub(r"^M(\S+)", r"NM\1", text, flags=re.M)
    return re.sub(r"^(NM.*?)\s+W=\S+", r"\1", text, flags=re.M | re.I)


def _joined(block):
    return re.sub(r"\n\+", " ", block)
