"""Every gate (msr.gates.Gate) fails one step past each of its sides and passes one step inside, through
the same judge the tests and benches call; over several keys, one key past fails alone; a figure a factor
2 inside a non-zero limit is called loose."""
import importlib
import pkgutil
import re

import pytest

import msr
from msr import gates
from msr.common import ROOT


def _import_all():
    for m in pkgutil.walk_packages(msr.__path__, "msr."):
        importlib.import_module(m.name)
    return list(gates.ALL)


GATES = _import_all()


def _cases(g):
    """(key, side, limit, step) for every key and side of the gate."""
    for key in (g.keys or (None,)):
        for side in ("hi", "lo"):
            lim = g.limit(side, key)
            if lim is not None:
                yield key, side, lim, g.step_at(side, key)


def _id(g):
    return re.sub(r"\W+", "_", g.name)[:60]


def test_gates_found():
    assert len(GATES) >= 10, [g.name for g in GATES]
    assert len({g.name for g in GATES}) == len(GATES), "two gates with one name"


@pytest.mark.parametrize("g", GATES, ids=_id)
def test_one_step_past_fails_one_step_inside_passes(g):
    for key, side, lim, step in _cases(g):
        assert step > 0, (g.name, key, side)
        past, inside = (lim + step, lim - step) if side == "hi" else (lim - step, lim + step)
        assert g.judge(lim, key) is None, (g.name, key, side, lim, g.judge(lim, key))
        assert g.judge(inside, key) is None, (g.name, key, side, inside, g.judge(inside, key))
        bad = g.judge(past, key)
        assert bad and "limit" in bad and "loose" not in bad, (g.name, key, side, past, bad)
        with pytest.raises(AssertionError):
            g.require(past, key)


@pytest.mark.parametrize("g", GATES, ids=_id)
def test_factor_two_inside_is_loose(g):
    """A figure half a largest-value limit (or twice a least-value one) fails as loose; one step less far
    inside passes. A limit at zero has no such side (a sign: slack, a count of findings)."""
    for key, side, lim, step in _cases(g):
        if lim <= 0 or g.agreement or not g.factor2:
            continue
        if side == "hi":
            far, near = lim / 2, lim / 2 + step
        else:
            far, near = 2 * lim, 2 * lim - step
        other = g.limit("lo" if side == "hi" else "hi", key)

        def inside_other(v):
            return other is None or (v >= other if side == "hi" else v <= other)
        if abs(far) > g.ideal_within:
            bad = g.judge(far, key)
            assert bad and ("loose" in bad or not inside_other(far)), (g.name, key, side, far, bad)
        if inside_other(near) and abs(near) > g.ideal_within:
            assert g.judge(near, key) is None, (g.name, key, side, near, g.judge(near, key))


@pytest.mark.parametrize("g", [g for g in GATES if g.agreement and g.unit == "of the reference"], ids=_id)
def test_relative_agreement_catches_a_factor_two(g):
    """|a / b - 1| of a table off by a factor 2 (1.0) or a half (0.5) fails."""
    for key, side, lim, _ in _cases(g):
        assert side == "hi" and lim < 0.5, (g.name, key, side, lim)
        assert g.judge(0.5, key) and g.judge(1.0, key)


@pytest.mark.parametrize("g", GATES, ids=_id)
def test_ideal_is_within_one_percent_of_the_limit(g):
    for key, side, lim, _ in _cases(g):
        assert g.ideal_within <= 0.01 * abs(lim) or lim == 0, (g.name, key, g.ideal_within, lim)


@pytest.mark.parametrize("g", GATES, ids=_id)
def test_one_key_past_fails_alone(g):
    """Over several corners or cells (a gate's own keys, or three items of one limit), one item one step
    past fails alone, with its key named."""
    keys = g.keys or ("item_a", "item_b", "item_c")
    for bad_key in keys:
        vals = {}
        for k in keys:
            hi, lo = g.limit("hi", k), g.limit("lo", k)
            vals[k] = hi if hi is not None else lo
        side = "hi" if g.limit("hi", bad_key) is not None else "lo"
        vals[bad_key] += g.step_at(side, bad_key) * (1 if side == "hi" else -1)
        out = g.judge_all(vals)
        assert len(out) == 1 and f"at {bad_key}:" in out[0], (g.name, bad_key, out)


def test_a_key_without_a_limit_is_an_error():
    g = next(g for g in GATES if g.keys)
    with pytest.raises(KeyError, match="no .* limit for 'nokey'"):
        g.judge(1.0, "nokey")


def _holders():
    """{id(gate): (module file, attribute)}: where each gate is held, directly or in a dict or tuple."""
    out = {}
    for m in pkgutil.walk_packages(msr.__path__, "msr."):
        mod = importlib.import_module(m.name)
        for attr, v in vars(mod).items():
            vals = v.values() if isinstance(v, dict) else v if isinstance(v, tuple) else [v]
            for x in vals:
                for g in (x if isinstance(x, tuple) else [x]):
                    if isinstance(g, gates.Gate) and getattr(mod, "__file__", None):
                        out.setdefault(id(g), (mod.__file__, attr))
    return out


def test_every_gate_is_used():
    """Each gate is held by a module attribute that some code names besides its own definition."""
    held = _holders()
    text = {p: p.read_text() for p in [*ROOT.joinpath("tests").glob("*.py"), *ROOT.joinpath("msr").rglob("*.py")]
            if p.name != "test_gates.py"}
    for g in GATES:
        assert id(g) in held, f"{g.name}: no module attribute holds it"
        _, attr = held[id(g)]
        uses = [p for p, t in text.items() for line in t.splitlines()
                if re.search(rf"\b{attr}\b", line) and not re.match(rf"\s*{attr}\s*=", line)]
        assert uses, f"{g.name} ({attr}) is never used"
