import numpy as np


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for point, row in enumerate(table):
                handle.write(f" {point}\t{row[0]:.15e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())
