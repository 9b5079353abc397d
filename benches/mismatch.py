"""Threshold mismatch for the seed loops."""
import re

import numpy as np

DEVICE = re.compile(r"^\s*N\S*\s.*\b(?:nmos|pmos)_lvt\b", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
NFIN = re.compile(r"\bnfin\s*=\s*([0-9.]+)", re.IGNORECASE)
LENGTH = re.compile(r"\bl\s*=\s*([0-9.]+)n\b", re.IGNORECASE)


def sigma_vt(sigvt1, nfin, l_nm):
    """Threshold sigma of a device of nfin fins and length l_nm: sigvt1 at one fin, 20 nm."""
    return sigvt1 / np.sqrt(nfin * l_nm / 20.0)


def with_delvtrand(text, rng, sigvt1, cells=None):
    """The netlist text with delvtrand appended to every FinFET line (of the subcircuits in cells,
    or of all): a normal draw of sigma_vt from rng, one a device in netlist order. Returns the text
    and the number of devices drawn; raises ValueError on a device without nfin= or l= in nm, or
    when no device was drawn."""
    out, n, cell = [], 0, None
    for line in text.splitlines():
        head = SUBCKT.match(line)
        if head:
            cell = head.group(1).lower()
        elif ENDS.match(line):
            cell = None
        if DEVICE.match(line) and (cells is None or cell in cells):
            nfin, ln = NFIN.search(line), LENGTH.search(line)
            if not nfin or not ln:
                raise ValueError(f"device line without nfin= or l= (in nm): {line}")
            sigma = sigma_vt(sigvt1, float(nfin.group(1)), float(ln.group(1)))
            line += f" delvtrand={rng.normal(0.0, sigma):.6f}"
            n += 1
        out.append(line)
    if n == 0:
        raise ValueError("no FinFET line in the netlist" + (f" in {', '.join(cells)}" if cells else ""))
    return "\n".join(out) + "\n", n
