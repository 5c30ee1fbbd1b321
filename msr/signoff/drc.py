"""The kit's KLayout DRC (run_drc.py, default = main + extra deck, no density) and its findings."""
import collections
import xml.etree.ElementTree as ET
from pathlib import Path

from msr.common import BuildError, KIT, KIT_PYTHON, build_dir, main_over_cells, run

RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


class DrcResult:
    def __init__(self, counts, report):
        self.counts, self.report = counts, report
        self.ok = not counts

    @property
    def total(self):
        return sum(self.counts.values())

    def __repr__(self):
        return "clean" if self.ok else f"{self.total} findings " + ", ".join(f"{k}:{v}" for k, v in sorted(self.counts.items()))


def findings(lyrdb):
    """Count <item>s per category of a KLayout report database."""
    try:
        root = ET.parse(lyrdb).getroot()
    except (OSError, ET.ParseError) as e:
        raise BuildError(lyrdb, f"unreadable DRC report: {e}")
    counts = collections.Counter(it.findtext("category").strip("'\"") for it in root.iter("item"))
    return dict(counts)


def run_drc(gds, topcell, run_dir, threads=1):
    """The kit's deck on one GDS with `threads` KLayout threads (run_drc.py's --density_thr sets every deck's
    threads(), and defaults to all the machine's cores): 1 for a cell, whose runs go side by side; a big
    layout run alone may take msr.common.JOBS."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    proc = run([KIT_PYTHON, RUN_DRC, f"--path={gds}", f"--topcell={topcell}", "--no_density",
                f"--density_thr={threads}", f"--run_dir={run_dir}"], run_dir / "drc.log")
    dbs = list(run_dir.glob("*_full.lyrdb")) or list(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise BuildError(run_dir / "drc.log", f"run_drc.py wrote no report (exit {proc.returncode})")
    counts = findings(dbs[0])
    if proc.returncode not in (0, 1) or (proc.returncode == 1) != bool(counts):
        raise BuildError(run_dir / "drc.log", f"run_drc.py exit {proc.returncode} disagrees with its report {counts}")
    return DrcResult(counts, dbs[0])


def drc_cell(cell):
    return run_drc(build_dir(cell) / f"{cell}.gds", cell, build_dir(cell, "drc"))


if __name__ == "__main__":
    main_over_cells(drc_cell, "drc")
