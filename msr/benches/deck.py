"""Fill a SPICE template of benches/ and read the figures it echoes.

Templates use string.Template ($NAME) so SPICE's own {expressions} pass through. A deck
reports its figures on one line: `RESULT name value name value ...`.
"""
import argparse
import sys
from string import Template

from msr import netlist
from msr.char.characterise import ensure_extracted
from msr.common import ROOT, BuildError, parallel
from msr.spice import run_deck

BENCHES = ROOT / "benches"


def render(template, **values):
    """benches/<template> (or the template at an absolute path) with its placeholders filled."""
    path = BENCHES / template
    try:
        return Template(path.read_text()).substitute(values)
    except (KeyError, ValueError) as e:
        raise BuildError(path, f"template placeholder not filled: {e}") from None


def run(work, name, template, wants_result=True, **values):
    """Run benches/<template> filled with values in `work`; return {figure: float}
    (decks that write their waveforms with wrdata instead pass wants_result=False)."""
    work.mkdir(parents=True, exist_ok=True)
    log = run_deck(work, name, render(template, **values))
    found = {}
    for line in log.read_text().splitlines():
        tok = line.split()
        if tok and tok[0] == "RESULT":
            for k, v in zip(tok[1::2], tok[2::2]):
                try:
                    found[k] = float(v)
                except ValueError:
                    raise BuildError(log, f"figure {k} is not a number: {v}") from None
    if wants_result and not found:
        raise BuildError(log, "deck printed no RESULT line (did a .meas fail?)")
    return found


def ticks(times_s, per_line=8):
    """Lines of a source that carries no signal: its PWL corners, at times_s (increasing), are breakpoints,
    and ngspice steps onto every one, so no step spans two of them. A bench bounds its step by time this way
    (fine through the edges, coarse over long holds), which one TMAX cannot."""
    pts = [f"{t:.12g} {k % 2}" for k, t in enumerate(times_s)]
    lines = ["Vtick tick 0 PWL(" + " ".join(pts[:per_line])]
    lines += ["+ " + " ".join(pts[i:i + per_line]) for i in range(per_line, len(pts), per_line)]
    return lines + ["+ )", "Rtick tick 0 1meg"]


def netlist_of(cell):
    """The cell's extracted netlist: the benches run on nothing else (extracted first when missing or stale)."""
    return ensure_extracted(cell)


def prepare(cell, work, path):
    """ngspice-ready copy of the cell's subckt in `work`; return (file, ports)."""
    out = work / f"{cell}.ngspice"
    ports = netlist.write_ngspice(path, cell, out)
    return out, ports


def instance(name, cell, ports, nodes, path):
    """Instance line connected by port name (extracted netlists order ports their own way)."""
    missing = [p for p in ports if p.upper() not in nodes]
    if missing:
        raise BuildError(path, f"subckt {cell} has ports the bench does not know: {' '.join(missing)}")
    return f"X{name} " + " ".join(nodes[p.upper()] for p in ports) + f" {cell}"


def main(label, job, jobs, render_report, report_path, argv=None):
    """Command line of a bench driver: run `job` over `jobs` in parallel (-j, default and at most
    msr.common.JOBS), write the report."""
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=None)
    a = ap.parse_args(argv)
    from msr import provenance
    try:
        made_from = provenance.snapshot(str(report_path.relative_to(ROOT)))
        res = parallel(job, jobs, a.j, label)
        provenance.write(report_path, render_report(res), made_from)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote {report_path.relative_to(ROOT)}")
