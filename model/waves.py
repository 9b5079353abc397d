"""Reading ngspice's binary raw files and timing the edges in them."""
from __future__ import annotations

from pathlib import Path

import numpy as np


def read_raw(path):
    """{vector name in lower case: numpy array} of a binary, real, transient raw file."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    head_end = data.index(marker)
    header = data[:head_end].decode("latin-1").split("\n")
    nvars = npoints = None
    names = []
    i = 0
    while i < len(header):
        line = header[i]
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex raw files are not read here")
        elif line.startswith("Variables:"):
            for j in range(nvars):
                names.append(header[i + 1 + j].split()[1].lower())
            i += nvars
        i += 1
    if nvars is None or npoints is None or len(names) != nvars:
        raise ValueError(f"{path}: not a raw file this reader knows")
    body = np.frombuffer(data[head_end + len(marker):], dtype="<f8")
    if body.size < nvars * npoints:
        raise ValueError(f"{path}: {body.size // nvars} of {npoints} points (run cut short)")
    body = body[: nvars * npoints].reshape(npoints, nvars)
    return {name: body[:, k].copy() for k, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation between samples)."""
    v = np.asarray(v)
    if rising:
        idx = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        idx = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def pair_edges(ref, fb, window):
    """For each reference edge, the feedback edge nearest to it within +-window: (ref, fb - ref).

    Reference edges with no feedback edge that near are left out."""
    fb = np.asarray(fb)
    out_r, out_e = [], []
    for r in ref:
        j = np.searchsorted(fb, r)
        cands = [fb[k] for k in (j - 1, j) if 0 <= k < fb.size]
        if not cands:
            continue
        best = min(cands, key=lambda x: abs(x - r))
        if abs(best - r) <= window:
            out_r.append(r)
            out_e.append(best - r)
    return np.array(out_r), np.array(out_e)
