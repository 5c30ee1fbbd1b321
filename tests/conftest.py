"""What every run prints at its end: where `make test`'s time went (a per-step table, one step = one test module,
also written to build/test_times.md; `make test` stamps its start into build/test_t0 so the layout step before
pytest counts; durations are the summed time of a module's tests, which on -n workers overlap), then the one
list of figures not yet met (msr/unmet.py), its count and its rows, whether or not every test passed."""
import time
from collections import defaultdict

import pytest

from msr.common import BUILD, write_atomic

_t = defaultdict(float)
_n = defaultdict(int)
_start = time.time()


def pytest_runtest_logreport(report):
    step = report.nodeid.split("::")[0]
    _t[step] += report.duration          # setup + call + teardown phases all report here
    if report.when == "call":
        _n[step] += 1


@pytest.hookimpl(wrapper=True, tryfirst=True)    # outermost: after pytest's short summary, before its last line
def pytest_terminal_summary(terminalreporter, config):
    yield
    if hasattr(config, "workerinput"):      # only the controller prints
        return
    from msr import unmet
    if _t:
        terminalreporter.write_line("\n" + times_table())
    terminalreporter.write_line("\n" + unmet.summary())


def times_table():
    end = time.time()
    rows = ["| step | tests | summed time s |", "|---|---|---|"]
    t0_file = BUILD / "test_t0"
    if t0_file.exists():
        rows.append(f"| layout (make test, before pytest) | - | {_start - float(t0_file.read_text()):.0f} |")
    for step, t in sorted(_t.items(), key=lambda kv: -kv[1]):
        rows.append(f"| {step} | {_n[step]} | {t:.0f} |")
    wall = f"pytest wall time {end - _start:.0f} s"
    if t0_file.exists():
        wall += f", make test wall time {end - float(t0_file.read_text()):.0f} s"
    text = "\n".join(["# Where make test's time goes", "", wall + ".", ""] + rows) + "\n"
    write_atomic(BUILD / "test_times.md", text)
    return text


def pytest_collection_modifyitems(config, items):
    """With MSR_UNMET_MARKS set (tests/test_unmet.py), write {node id: [unmet row ids]} of the collected suite there."""
    import json
    import os
    dump = os.environ.get("MSR_UNMET_MARKS")
    if dump:
        from msr import unmet
        marks = unmet.marks_of(items)
        write_atomic(dump, json.dumps(marks))
