"""A gate: a measured figure judged against its stated limit, the one check that tests and benches call.

A `Gate` holds the limit (a number, or one per key: a corner, a cell) and judges a figure with `judge`
(None, or a one-line failure) or `require` (raises). A figure fails when it is past the limit, and also when
it is more than a factor of 2 inside it, where the limit is not a zero: a limit that a figure twice as large
(for a largest value) or half as large (for a least value) would still pass cannot catch a factor-2 fault,
so such a limit is loose and the gate says so. A figure within `ideal_within` of zero counts as the ideal
(a clamp's 0.01 mV, below what the bench resolves) and is not judged loose; `ideal_within` is at most 1 %
of the limit. An agreement gate judges a deviation between two values that should agree: it has no loose
side, and a relative one (unit "of the reference") has a limit under 50 %, so that a factor 2 either way
fails it.

Every gate registers itself on creation; tests/test_gates.py imports every msr module and feeds each gate
values one step past and one step inside each of its sides (and, for a gate over several keys, one key
past while the rest pass) through this same judge.
"""
from dataclasses import dataclass, field

ALL = []


@dataclass(frozen=True)
class Gate:
    name: str                  # the figure, in words
    unit: str                  # the unit of the figures judged (the limit's unit)
    hi: object = None          # largest passing value: a number, or {key: number}; None: no upper side
    lo: object = None          # least passing value, the same
    step: float = None         # one resolution step of the figure; None: 1 % of the limit
    ideal_within: float = 0.0  # a figure within this of zero is at the ideal: not judged loose
    why: str = ""              # where the limit comes from (and, for factor2=False, why it has no loose side)
    factor2: bool = True       # False: a figure far inside is no fault (a copy detector): no loose side
    agreement: bool = False    # the figure is a deviation between two values that should agree (|a / b - 1|,
    #                            |a - b|): it has no loose side; its limit is what must catch a factor 2
    keys: tuple = field(default=(), compare=False)

    def __post_init__(self):
        if self.hi is None and self.lo is None:
            raise ValueError(f"gate {self.name!r}: no limit")
        if not self.factor2 and not self.why:
            raise ValueError(f"gate {self.name!r}: no loose side, and no why")
        ks = {k for lim in (self.hi, self.lo) if isinstance(lim, dict) for k in lim}
        object.__setattr__(self, "keys", tuple(sorted(ks)))
        ALL.append(self)

    def limit(self, side, key=None):
        lim = self.hi if side == "hi" else self.lo
        if isinstance(lim, dict):
            if key not in lim:
                raise KeyError(f"gate {self.name!r}: no {side} limit for {key!r} (has {sorted(lim)})")
            return lim[key]
        return lim

    def step_at(self, side, key=None):
        lim = self.limit(side, key)
        return self.step if self.step is not None else abs(lim) * 0.01

    def judge(self, value, key=None):
        """None when `value` passes, else one line saying which side it fails and by how much."""
        at = f" at {key}" if key is not None else ""
        name, u = f"{self.name}{at}", self.unit
        hi, lo = self.limit("hi", key), self.limit("lo", key)
        if value != value:
            return f"{name}: not measured (nan)"
        if hi is not None and value > hi:
            return f"{name}: {value:.4g} {u} > limit {hi:.4g} {u}"
        if lo is not None and value < lo:
            return f"{name}: {value:.4g} {u} < limit {lo:.4g} {u}"
        if abs(value) <= self.ideal_within or self.agreement or not self.factor2:
            return None
        if hi is not None and hi > 0 and value <= hi / 2:
            return (f"{name}: {value:.4g} {u} is a factor 2 or more inside the limit {hi:.4g} {u}: a figure twice "
                    f"as large passes, the limit is loose")
        if lo is not None and lo > 0 and value >= 2 * lo:
            return (f"{name}: {value:.4g} {u} is a factor 2 or more inside the limit {lo:.4g} {u}: a figure half "
                    f"as large passes, the limit is loose")
        return None

    def require(self, value, key=None, context=""):
        bad = self.judge(value, key)
        if bad:
            raise AssertionError(bad + (f" ({context})" if context else ""))

    def judge_all(self, values):
        """{key: value} -> the failures, one line each, in key order."""
        return [m for k in sorted(values, key=str) for m in [self.judge(values[k], k)] if m]
