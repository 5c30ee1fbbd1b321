"""ngspice helpers shared by the simulation steps (msr.signoff.simcheck, msr.char, msr.benches).

run_deck is the one way the project starts ngspice. A deck runs in its own directory with the kit's
.spiceinit beside it (model search path, the kit's OSDI models) plus `set num_threads=1`, and with
OMP_NUM_THREADS=1: one thread per run, the parallel jobs (msr.common.JOBS) fill the cores. (Unset,
ngspice 45 runs its OpenMP device evaluation on 2 threads whatever OMP_NUM_THREADS says.) PDK_ROOT and
PDK come from msr.common.tool_env().
"""
import numpy as np

from msr.common import KIT, BuildError, run, write_atomic

SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
ONE_THREAD = "set num_threads=1"


def spiceinit_text():
    """The .spiceinit written beside every deck: the kit's, then one thread."""
    return SPICEINIT.read_text() + f"\n* msr.spice: one thread per run (the jobs fill the cores)\n{ONE_THREAD}\n"


def run_deck(work, name, text):
    """Write `name`.sp in `work` and run ngspice in batch mode, single-threaded; raise BuildError on failure."""
    write_atomic(work / f"{name}.sp", text)
    write_atomic(work / ".spiceinit", spiceinit_text())
    log = work / f"{name}.log"
    p = run(["ngspice", "-b", f"{name}.sp"], log, cwd=work, env={"OMP_NUM_THREADS": "1"})
    if p.returncode:
        raise BuildError(log, f"ngspice failed (exit {p.returncode})")
    return log


def ngspice(work, name, text):
    """Run one deck that writes `name`.txt with wrdata; return the data array."""
    log = run_deck(work, name, text)
    data = work / f"{name}.txt"
    if not data.exists():
        raise BuildError(log, f"ngspice wrote no {data.name}")
    return np.loadtxt(data)


def read_raw(path):
    """Read an ngspice binary raw file (real data): the last plot, {name: array}."""
    return read_raw_plots(path)[-1]


def read_raw_plots(path):
    """All plots of an ngspice binary raw file (`set appendwrite`), each {name: array}."""
    blob = path.read_bytes()
    plots, pos = [], 0
    while pos < len(blob):
        names, nvar, npts = [], 0, 0
        while True:
            end = blob.index(b"\n", pos)
            line = blob[pos:end].decode("latin-1")
            pos = end + 1
            key = line.split(":", 1)[0].strip().lower()
            if key == "no. variables":
                nvar = int(line.split(":", 1)[1])
            elif key == "no. points":
                npts = int(line.split(":", 1)[1])
            elif key == "flags" and "complex" in line.lower():
                raise BuildError(path, "complex raw data not supported")
            elif key == "variables":
                for _ in range(nvar):
                    end = blob.index(b"\n", pos)
                    names.append(blob[pos:end].decode("latin-1").split()[1].lower())
                    pos = end + 1
            elif key == "binary":
                break
        n = nvar * npts * 8
        arr = np.frombuffer(blob[pos:pos + n], dtype="<f8").reshape(npts, nvar)
        pos += n
        plots.append({nm: arr[:, k] for k, nm in enumerate(names)})
    if not plots:
        raise BuildError(path, "empty raw file")
    return plots


def crossing(t, v, level, falling, t_from, t_to):
    """First time in [t_from, t_to] where v crosses `level` in the given direction."""
    m = (t >= t_from) & (t <= t_to)
    t, v = t[m], v[m]
    s = (v < level) if falling else (v > level)
    k = np.flatnonzero(~s[:-1] & s[1:])
    if not len(k):
        return None
    k = k[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
