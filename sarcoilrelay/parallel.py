"""Parallel transistors of a nominal deck merged into one device each.

A deck whose devices carry no mismatch spends most of its time evaluating transistors, and some of
them only stand side by side: the fingers of a pair, and the delay line's load fins, whose code
bits the deck ties to the die's supply or ground. Here every subcircuit that an instance reaches
is copied with its ports that meet one net at that instance made one port, down to the leaves,
and transistors with the same four nets, model and length become one transistor of their summed
fins. BSIM-CMG scales a device's currents and charges with its fins and the junction terms are
given per fin, so the circuit is the same one; only the count of devices to evaluate falls.

A transistor with any other parameter (a mismatch shift, a multiplier) is left as it is, and so
is every subcircuit that has nothing to merge.
"""
import re
from pathlib import Path

TOKEN = re.compile(r"\S+?='[^']*'|\S+")
PER_FIN = re.compile(r"'\s*(\d+)\s*\*\s*([0-9.eE+-]+)\s*'")
JUNCTIONS = ("asej", "adej", "psej", "pdej")


def inlined(text, seen=()):
    """The deck with every included netlist that defines subcircuits written in its place."""
    out = []
    for line in text.split("\n"):
        match = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if match:
            path = Path(match[1].strip("'\""))
            body = path.read_text() if path.suffix not in (".pm", ".lib") and path.exists() else ""
            if re.search(r"(?im)^\s*\.subckt\s", body):
                if path in seen:
                    raise ValueError(f"{path} includes itself")
                out.append(inlined(body, seen + (path,)))
                continue
        out.append(line)
    return "\n".join(out)


def joined(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Subckt:
    def __init__(self, name, ports, params, body):
        self.name, self.ports, self.params, self.body = name, ports, params, body


def parse(text):
    """(top-level lines, {name: Subckt}) of a deck with its netlists inlined."""
    top, subckts, current = [], {}, None
    for line in joined(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} is defined inside {current.name}")
            cut = next((i for i, word in enumerate(words[2:]) if "=" in word or word.lower() == "params:"),
                       len(words) - 2)
            ports = words[2:2 + cut]
            current = Subckt(words[1].lower(), ports, " ".join(words[2 + cut:]), [])
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends with no .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
        else:
            top.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return top, subckts


def instance(line, subckts):
    """(nets, subcircuit name, parameters) of an X line that names a known subcircuit, else None."""
    words = TOKEN.findall(line)
    if not words or words[0][0].lower() != "x":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if not positional or positional[-1].lower() not in subckts:
        return None
    return positional[:-1], positional[-1].lower(), params


def renamed(line, names):
    """line with every whole net name in names replaced."""
    if not names:
        return line
    pattern = re.compile(r"(?<![\w\[\].#])(" + "|".join(re.escape(name) for name in
                                                      sorted(names, key=len, reverse=True))
                         + r")(?![\w\[\]#])", re.I)
    return pattern.sub(lambda match: names[match[1].lower()], line)


def merged_devices(body):
    """The body with transistors of the same nets, model and length merged; other lines kept."""
    groups, out = {}, []
    for line in body:
        words = TOKEN.findall(line)
        key = merge_key(words)
        if key is None:
            out.append(line)
        elif key in groups:
            groups[key].append(words)
        else:
            groups[key] = [words]
            out.append(key)
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        members = groups[item]
        if len(members) == 1:
            lines.append(" ".join(members[0]))
            continue
        (nets, length, per_fin) = item
        fins = sum(int(fin_count(words)) for words in members)
        junctions = " ".join(f"{key}='{fins} * {value}'" for key, value in zip(JUNCTIONS, per_fin))
        lines.append(f"{members[0][0]} {' '.join(nets)} l={length} nfin={fins} {junctions}")
    return lines


def parameters(words):
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words[6:] if "=" in word}


def fin_count(words):
    return parameters(words)["nfin"]


def merge_key(words):
    """(nets and model, length, junction terms per fin) of a transistor that may merge, else None."""
    if len(words) < 6 or words[0][0].lower() != "n":
        return None
    params = parameters(words)
    if set(params) != {"l", "nfin", *JUNCTIONS} or len(params) != len(words) - 6:
        return None
    per_fin = []
    for name in JUNCTIONS:
        match = PER_FIN.fullmatch(params[name])
        if not match or match[1] != params["nfin"]:
            return None
        per_fin.append(match[2])
    return tuple(word.lower() for word in words[1:6]), params["l"], tuple(per_fin)


class Reducer:
    def __init__(self, subckts):
        self.subckts = subckts
        self.made = {}          # (name, classes) -> new name, or the name unchanged
        self.written = []

    def body_reduced(self, body):
        """A body's instances each bound to its reduced subcircuit, then its transistors merged."""
        lines = []
        for line in body:
            found = instance(line, self.subckts)
            if found is None:
                lines.append(line)
                continue
            nets, name, params = found
            first = {}
            classes = tuple(first.setdefault(net.lower(), index) for index, net in enumerate(nets))
            reduced = self.reduce(name, classes)
            if reduced == name and len(set(classes)) == len(classes):
                lines.append(line)
                continue
            kept = [net for index, net in enumerate(nets) if classes[index] == index]
            lines.append(" ".join([TOKEN.findall(line)[0], *kept, reduced, *params]))
        return merged_devices(lines)

    def reduce(self, name, classes):
        """The subcircuit with the ports of each class made one, reduced; its name."""
        key = (name, classes)
        if key in self.made:
            return self.made[key]
        subckt = self.subckts[name]
        if len(classes) != len(subckt.ports):
            raise ValueError(f"an instance of {name} has {len(classes)} nets for "
                             f"{len(subckt.ports)} ports")
        names = {subckt.ports[index].lower(): subckt.ports[first]
                 for index, first in enumerate(classes) if first != index}
        body = self.body_reduced([renamed(line, names) for line in subckt.body])
        if not names and body == subckt.body:
            self.made[key] = name
            return name
        new = f"{name}__p{len(self.written)}"
        self.made[key] = new
        ports = [port for index, port in enumerate(subckt.ports) if classes[index] == index]
        self.written.append(f".subckt {new} {' '.join(ports)} {subckt.params}".rstrip()
                            + "\n" + "\n".join(body) + f"\n.ends {new}")
        return new


def reduced(text):
    """The deck with its parallel transistors merged (see the module's text).

    The subcircuits as drawn stay in the deck; the instances name reduced copies where there was
    anything to merge.
    """
    top, subckts = parse(inlined(text))
    reducer = Reducer(subckts)
    title, rest = top[0], reducer.body_reduced(top[1:])
    definitions = []
    for subckt in subckts.values():
        header = f".subckt {subckt.name} {' '.join(subckt.ports)} {subckt.params}".rstrip()
        definitions.append(header + "\n" + "\n".join(subckt.body) + f"\n.ends {subckt.name}")
    return "\n".join([title, *definitions, *reducer.written, *rest]) + "\n"


def count(text):
    """Transistors the simulator evaluates in a deck: every N line times its instances."""
    top, subckts = parse(inlined(text))
    memo = {}

    def within(body):
        total = 0
        for line in body:
            found = instance(line, subckts)
            if found is not None:
                name = found[1]
                if name not in memo:
                    memo[name] = within(subckts[name].body)
                total += memo[name]
            elif line.strip()[:1].lower() == "n":
                total += 1
        return total

    return within(top[1:])
