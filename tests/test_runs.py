"""How runs start (issue 14, "Runs"): every ngspice run goes through msr.spice.run_deck and runs on one
thread; no limit is by wall time; inner jobs stay within this worker's share of the cores (msr.common.JOBS);
a file two workers may ask for is made once, under a lock (msr.common.once).

The source scans read every module of msr/ and tests/ (tests/cases/ holds damaged inputs, not modules) and
give one line per offender; each is shown to find the offenders of a damaged module in tests/cases/."""
import ast
import concurrent.futures as cf
import multiprocessing
import os
import re
import subprocess
import sys
import time

from msr import common, spice
from msr.common import JOBS, NPROC, ROOT, WORKERS, once, parallel

CASES = ROOT / "tests" / "cases"
SOURCES = sorted(p for d in ("msr", "tests") for p in (ROOT / d).rglob("*.py") if CASES not in p.parents)


def marked(case):
    """Line numbers of a damaged case marked `# found`."""
    return [n for n, line in enumerate(case.read_text().splitlines(), 1) if "# found" in line]


def rel(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# ---- one thread per ngspice run --------------------------------------------------------------------------

# After a transient of PSP devices (the kit's OpenMP-parallel OSDI models) the deck prints ngspice's
# num_threads and the threads its process has (OpenMP keeps its pool alive): the ancestor called ngspice.
THREADS_SH = """p=$$
while [ "$p" -gt 1 ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do p=$(awk '/^PPid:/{print $2}' /proc/$p/status); done
echo "OS_THREADS $(awk '/^Threads:/{print $2}' /proc/$p/status)"
echo "OMP_NUM_THREADS $OMP_NUM_THREADS"
"""
THREADS_DECK = """* threads of one run
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 1.2
VIN a 0 PULSE(0 1.2 0 10p 10p 1n 2n)
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN y a 0 0 sg13_lv_nmos w=0.5u l=0.13u
.control
tran 1p 2n
echo NUM_THREADS $num_threads
shell sh threads.sh
quit
.endc
.end
"""


def threads_run(work):
    work.mkdir(parents=True, exist_ok=True)
    (work / "threads.sh").write_text(THREADS_SH)
    return spice.run_deck(work, "threads", THREADS_DECK)


def thread_problem(log):
    """None when the run had num_threads 1, OMP_NUM_THREADS 1 and one thread; else one line."""
    text = log.read_text(errors="replace")
    got = [re.search(rf"^{key} ?(.*)$", text, re.M) for key in ("NUM_THREADS", "OS_THREADS", "OMP_NUM_THREADS")]
    if not all(got):
        return f"{log}: the deck printed no thread count"
    var, threads, omp = (m.group(1).strip() for m in got)
    if (var, threads, omp) != ("1", "1", "1"):
        return f"{log}: num_threads '{var}', {threads} threads, OMP_NUM_THREADS '{omp}'"
    return None


def test_deck_started_the_shared_way_runs_on_one_thread(tmp_path):
    log = threads_run(tmp_path)
    assert thread_problem(log) is None, thread_problem(log)


def test_without_the_one_thread_line_the_same_check_fails(tmp_path, monkeypatch):
    """The kit's .spiceinit alone (OMP_NUM_THREADS=1 still set): ngspice 45 runs its default 2 threads."""
    monkeypatch.setattr(spice, "spiceinit_text", spice.SPICEINIT.read_text)
    problem = thread_problem(threads_run(tmp_path))
    assert problem is not None and "num_threads ''" in problem and "1 threads" not in problem, problem


def test_every_bench_template_says_one_thread():
    for sp in sorted((ROOT / "benches").glob("*.sp")):
        text = sp.read_text()
        if ".control" in text:
            assert re.search(r"^\.control\n(.*\n)*?set num_threads=1$", text, re.M), f"{rel(sp)}: no set num_threads=1"


VERSION_ARGS = {"-v", "--version"}


def _program(value):
    return isinstance(value, str) and value.split("/")[-1] == "ngspice"


def ngspice_starts(path):
    """One line per place of `path` that starts ngspice itself: an argv whose program is ngspice (a literal or
    a module name bound to it), or a shell command line `ngspice <option or deck>`. A version query
    (ngspice -v) runs no deck and is not counted."""
    tree = ast.parse(path.read_text(), str(path))
    aliases = {t.id for n in ast.walk(tree) if isinstance(n, ast.Assign) and isinstance(n.value, ast.Constant)
               and _program(n.value.value) for t in n.targets if isinstance(t, ast.Name)}
    found = set()
    for n in ast.walk(tree):
        if isinstance(n, (ast.List, ast.Tuple)) and n.elts:
            head, rest = n.elts[0], n.elts[1:]
            if (isinstance(head, ast.Constant) and _program(head.value)) or \
                    (isinstance(head, ast.Name) and head.id in aliases):
                if not (len(rest) == 1 and isinstance(rest[0], ast.Constant) and rest[0].value in VERSION_ARGS):
                    found.add((n.lineno, "an argv"))
        elif isinstance(n, ast.Constant) and isinstance(n.value, str):
            words = n.value.split()
            if words and _program(words[0]) and n.value.startswith(words[0] + " ") and (
                    len(words) == 1 or (words[1].startswith("-") and words[1] not in VERSION_ARGS)
                    or re.search(r"\.(sp|cir|spice)$", words[1])):
                found.add((n.lineno, "a command line"))
    return [f"{rel(path)}:{line}: starts ngspice with {what}, not through msr.spice.run_deck"
            for line, what in sorted(found)]


def test_no_module_starts_ngspice_another_way():
    found = [f for p in SOURCES if p != ROOT / "msr" / "spice.py" for f in ngspice_starts(p)]
    assert not found, "\n".join(found)
    assert ngspice_starts(ROOT / "msr" / "spice.py"), "the scan does not see run_deck's own start"


def test_the_scan_finds_a_module_that_starts_ngspice_itself():
    case = CASES / "runs_ngspice_started_directly.py.txt"
    found = ngspice_starts(case)
    assert [int(f.split(":")[1]) for f in found] == marked(case), "\n".join(found)


# ---- no limit by wall time -------------------------------------------------------------------------------

CLOCKS = {"time", "time_ns", "monotonic", "monotonic_ns", "perf_counter", "perf_counter_ns", "now", "utcnow"}
TIME_WORDS = re.compile(r"(^|_)(seconds|secs|elapsed|deadline|wall|timeout)(_|$)|_s$")


def _clock(n):
    return isinstance(n, ast.Call) and isinstance(n.func, ast.Attribute) and n.func.attr in CLOCKS


def _time_word(n):
    name = (n.id if isinstance(n, ast.Name) else n.attr if isinstance(n, ast.Attribute) else
            n.slice.value if isinstance(n, ast.Subscript) and isinstance(n.slice, ast.Constant) else None)
    return isinstance(name, str) and bool(TIME_WORDS.search(name))


def _timed(v, names):
    """A value computed from clock reads: the read, a name holding one, arithmetic and round/abs/min/max of them."""
    if _clock(v) or (isinstance(v, ast.Name) and v.id in names):
        return True
    if isinstance(v, ast.BinOp):
        return _timed(v.left, names) or _timed(v.right, names)
    if isinstance(v, ast.Call) and isinstance(v.func, ast.Name) and v.func.id in {"round", "abs", "min", "max", "float", "int"}:
        return any(_timed(a, names) for a in v.args)
    return False


def wall_time_limits(path):
    """One line per `timeout=` (argument or parameter), pytest timeout mark, and comparison of a wall time
    (a clock read, a name computed from one, or a name like seconds/elapsed/deadline/..._s) in `path`."""
    tree = ast.parse(path.read_text(), str(path))
    timed, grew = set(), True
    while grew:                # names assigned a value computed from clock reads
        grew = False
        for n in ast.walk(tree):
            if isinstance(n, ast.Assign) and _timed(n.value, timed):
                new = {t.id for t in n.targets if isinstance(t, ast.Name)} - timed
                timed |= new
                grew |= bool(new)
    found = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.keyword) and n.arg == "timeout":
            found.add((n.value.lineno, "timeout="))
        elif isinstance(n, ast.arguments):
            named = n.args[len(n.args) - len(n.defaults):] + [a for a, d in zip(n.kwonlyargs, n.kw_defaults) if d]
            found |= {(a.lineno, "a timeout parameter") for a in named if a.arg == "timeout"}
        elif isinstance(n, ast.Attribute) and n.attr == "timeout" and isinstance(n.value, ast.Attribute) \
                and n.value.attr == "mark":
            found.add((n.lineno, "a timeout mark"))
        elif isinstance(n, ast.Compare) and any(
                _clock(m) or _time_word(m) or (isinstance(m, ast.Name) and m.id in timed)
                for side in [n.left, *n.comparators] for m in ast.walk(side)):
            found.add((n.lineno, "a wall-time comparison"))
    return [f"{rel(path)}:{line}: {what}: limits are by count" for line, what in sorted(found)]


def test_no_limit_by_wall_time():
    found = [f for p in SOURCES for f in wall_time_limits(p)]
    assert not found, "\n".join(found)


def test_the_scan_finds_every_wall_time_limit_of_a_damaged_module():
    case = CASES / "runs_wall_time.py.txt"
    found = wall_time_limits(case)
    assert [int(f.split(":")[1]) for f in found] == marked(case), "\n".join(found)


# ---- inner jobs within this worker's share of the cores --------------------------------------------------

def budget(cores, workers):
    """(NPROC, WORKERS, JOBS) as msr.common computes them on `cores` under `workers` xdist workers."""
    env = {**os.environ, "PYTEST_XDIST_WORKER_COUNT": str(workers)}
    p = subprocess.run([sys.executable, "-c", "from msr import common as c; print(c.NPROC, c.WORKERS, c.JOBS)"],
                       cwd=ROOT, env=env, capture_output=True, text=True, check=True,
                       preexec_fn=lambda: os.sched_setaffinity(0, cores))
    return tuple(map(int, p.stdout.split()))


def test_jobs_times_workers_within_nproc():
    assert WORKERS == int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    assert JOBS * WORKERS <= NPROC or (JOBS == 1 and WORKERS > NPROC), (JOBS, WORKERS, NPROC)
    ours = sorted(os.sched_getaffinity(0))
    for k in sorted({1, 2, len(ours)}):
        for workers in (1, 2, 3, 8):
            nproc, w, jobs = budget(ours[:k], workers)
            assert (nproc, w) == (k, workers)
            assert jobs == max(1, nproc // workers), (nproc, workers, jobs)     # its share, no less
            assert jobs * workers <= nproc or jobs == 1, (nproc, workers, jobs)


def _pid(_):
    return os.getpid()


def test_parallel_never_starts_more_than_jobs(monkeypatch):
    """Asking for more processes than JOBS gets a pool of JOBS, and no more processes run the items."""
    pools = []

    class Pool(cf.ProcessPoolExecutor):
        def __init__(self, max_workers=None, **kw):
            pools.append(max_workers)
            super().__init__(max_workers=max_workers, **kw)

    monkeypatch.setattr(common.cf, "ProcessPoolExecutor", Pool)
    pids = parallel(_pid, range(4 * (JOBS + 5)), jobs=JOBS + 5, label="pid")
    assert pools == [JOBS]
    assert 1 <= len(set(pids.values())) <= JOBS


# ---- one build of a shared file --------------------------------------------------------------------------

def _build(out, log):
    def make():
        with open(log, "a") as fh:
            fh.write(f"{os.getpid()}\n")
        time.sleep(0.5)                       # long enough for the other process to ask meanwhile
        out.write_text("made\n")
    once(out, make)


def test_once_makes_a_file_once_for_concurrent_callers(tmp_path):
    out, log = tmp_path / "shared" / "thing.txt", tmp_path / "makes.log"
    procs = [multiprocessing.Process(target=_build, args=(out, log)) for _ in range(2)]
    for p in procs:
        p.start()
    for p in procs:
        p.join()
    assert [p.exitcode for p in procs] == [0, 0]
    assert len(log.read_text().split()) == 1 and out.read_text() == "made\n"
    # older than a file it is made from: made again
    src = tmp_path / "src.txt"
    src.write_text("x")
    os.utime(out, (0, 0))
    once(out, lambda: out.write_text("again\n"), after=[src])
    assert out.read_text() == "again\n"
