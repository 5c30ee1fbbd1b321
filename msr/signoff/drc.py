"""The kit's KLayout DRC (run_drc.py, default = main + extra deck, no density) and its findings."""
import collections
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from msr.common import BuildError, KIT, KIT_PYTHON, build_dir, main_over_cells, run
from msr.gates import Gate

RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"

# Every deck of one run works in KLayout's main thread alone (issue 32). run_drc.py's --density_thr is each
# deck's threads(): with n > 0 KLayout's hierarchical (deep) processor starts n worker threads beside the main
# thread, which goes on issuing their work; with 0 it starts none. The machine's KLayout 0.30.8 corrupts its
# heap with workers: on the abutment array, 6 threads end 2 runs in 10 with signal 11 as the sg13g2_maximal
# deck frees its DeepShapeStore, after its report is written (README, "The kit's DRC runs in one thread").
# Work goes side by side as whole runs (a cell each), never as threads inside one.
THREADS = 0
THREADS_GATE = Gate("KLayout worker threads of a deck of the kit's DRC", "threads", hi=THREADS, step=1,
                    why="KLayout 0.30.8's deep mode with worker threads crashes at random (issue 32)")
# what each deck of the kit logs when it sets threads() (ihp-sg13g2.drc: "KLayout will use 0 thread(s) in
# tiling mode.", sg13g2_maximal.drc: "Klayout will use 0 thread(s)"), and run_drc.py's line per deck it runs
DECK_RUN = re.compile(r"Running IHP-SG13G2 (\S+) checks")
DECK_THREADS = re.compile(r"Klayout will use (-?\d+) thread", re.I)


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


def thread_problems(run_dir, gds, topcell):
    """One line per deck run_drc.py ran in `run_dir` (its output, drc.log, names them) whose own log
    (<layout>_<topcell>_<deck>.log) shows worker threads past THREADS_GATE or no thread count; a run that
    names no deck is a problem too."""
    run_dir = Path(run_dir)
    decks = DECK_RUN.findall((run_dir / "drc.log").read_text(errors="replace"))
    if not decks:
        return [f"{run_dir / 'drc.log'}: run_drc.py names no deck it ran"]
    out = []
    for deck in decks:
        log = run_dir / f"{Path(gds).stem}_{topcell}_{deck}.log"
        counts = DECK_THREADS.findall(log.read_text(errors="replace")) if log.exists() else []
        if len(counts) != 1:
            out.append(f"{log}: {len(counts)} thread counts logged, not 1")
        elif bad := THREADS_GATE.judge(int(counts[0])):
            out.append(f"{log}: {bad}")
    return out


def run_drc(gds, topcell, run_dir):
    """The kit's DRC on one GDS, every deck in KLayout's main thread (THREADS); its log is checked for that."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*.lyrdb"), *run_dir.glob("*.log")]:
        old.unlink()
    proc = run([KIT_PYTHON, RUN_DRC, f"--path={gds}", f"--topcell={topcell}", "--no_density",
                f"--density_thr={THREADS}", f"--run_dir={run_dir}"], run_dir / "drc.log")
    dbs = list(run_dir.glob("*_full.lyrdb")) or list(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise BuildError(run_dir / "drc.log", f"run_drc.py wrote no report (exit {proc.returncode})")
    counts = findings(dbs[0])
    if proc.returncode not in (0, 1) or (proc.returncode == 1) != bool(counts):
        raise BuildError(run_dir / "drc.log", f"run_drc.py exit {proc.returncode} disagrees with its report {counts}")
    bad = thread_problems(run_dir, gds, topcell)
    if bad:
        raise BuildError(run_dir / "drc.log", "; ".join(bad))
    return DrcResult(counts, dbs[0])


def drc_cell(cell):
    return run_drc(build_dir(cell) / f"{cell}.gds", cell, build_dir(cell, "drc"))


if __name__ == "__main__":
    main_over_cells(drc_cell, "drc")
