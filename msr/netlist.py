"""Read a cell's .subckt (hand-written CDL or extracted) and write it in the form ngspice needs.

The kit's ngspice models define sg13_lv_nmos / sg13_lv_pmos as subcircuits
(libs.tech/ngspice/models/sg13g2_moslv_mod.lib, `.subckt sg13_lv_nmos d g s b`), so a
CDL `M` line must become an `X` call. Extracted netlists (Magic ext2spice, klayout-pex)
may already use X calls, and add parasitic R and C elements, which pass through as-is.
Their port order differs from the schematic's: benches connect ports by name.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from msr.common import BuildError, write_atomic

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


@dataclass
class Subckt:
    name: str
    ports: list          # in file order, as spelled in the file
    devices: list        # ngspice-ready element lines


def _logical_lines(text):
    """Join `+` continuation lines, drop comments and blank lines; keep *.PININFO out too."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*") or s.startswith("$"):
            continue
        s = re.split(r"\s[;$]", s, maxsplit=1)[0]  # trailing comments
        if s.startswith("+"):
            if lines:
                lines[-1] += " " + s[1:].strip()
            continue
        lines.append(s)
    return lines


def _mos_line(path, tok):
    """An M line or X call of a kit MOS model -> X call with ports d g s b."""
    if len(tok) < 6 or any("=" in t for t in tok[1:5]) or tok[5].lower() not in MOS_MODELS:
        raise BuildError(path, f"unknown device `{' '.join(tok[:6])}` (expected 4 terminals and "
                               f"one of {', '.join(sorted(MOS_MODELS))})")
    name = tok[0] if tok[0][0] in "xX" else "X" + tok[0]
    return " ".join([name, *tok[1:5], tok[5].lower(), *tok[6:]])


def read_subckt(path, cell):
    """Parse `.subckt <cell>` from `path`; raise BuildError for a missing subckt or unknown device."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise BuildError(path, f"cannot read netlist ({e.strerror})") from None
    sub, inside = None, False
    for line in _logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell.lower()
            if inside:
                # Drop a trailing parameter list (k=v) that some extractors write.
                sub = Subckt(tok[1], [t for t in tok[2:] if "=" not in t], [])
            continue
        if not inside:
            if key.startswith(".option") and "scale" in line.lower():
                raise BuildError(path, "uses `.option scale`; extract with real units")
            continue
        if key == ".ends":
            inside = False
            continue
        kind = key[0]
        if kind in "mx":
            sub.devices.append(_mos_line(path, tok))
        elif kind in "rc" and len(tok) >= 4:
            sub.devices.append(line)  # parasitics: ngspice reads them as written
        else:
            raise BuildError(path, f"unknown device `{line[:60]}` in subckt {cell}")
    if sub is None:
        raise BuildError(path, f"no .subckt {cell}")
    if not any(d[0] in "xX" for d in sub.devices):
        raise BuildError(path, f"subckt {cell} has no transistors")
    return sub


def ports(path, cell):
    """The subckt's port names in file order (connect benches to them by name)."""
    return read_subckt(path, cell).ports


def write_ngspice(path, cell, out):
    """Write the subckt of `path` as an ngspice-ready file `out`; return its ports in order."""
    sub = read_subckt(path, cell)
    text = (f"* {cell} for ngspice, from {path}\n"
            f".subckt {sub.name} {' '.join(sub.ports)}\n"
            + "".join(d + "\n" for d in sub.devices)
            + ".ends\n")
    write_atomic(out, text)
    return sub.ports


def pininfo(path, cell):
    """Pin directions of `.subckt <cell>` from its *.PININFO line(s) (kit CDL convention):
    {pin: 'I' | 'O' | 'B'} in file order."""
    path = Path(path)
    inside, info = False, {}
    for raw in path.read_text().splitlines():
        s = raw.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            tok = s.split()
            inside = len(tok) > 1 and tok[1].lower() == cell.lower()
        elif low.startswith(".ends"):
            if inside:
                break
        elif inside and s.upper().startswith("*.PININFO"):
            for t in s.split()[1:]:
                pin, _, d = t.rpartition(":")
                info[pin] = d.upper()
    if not info:
        raise BuildError(path, f"no *.PININFO line for subckt {cell}")
    return info
