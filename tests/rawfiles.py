import numpy as np


def write_raw(path, vectors):
    """An ngspice binary raw file of real vectors, the first of them time."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
              "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for i, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
