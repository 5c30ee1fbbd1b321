"""The characteriser against a library nobody here wrote (msr.char.kit_validation): the kit's cells from its
CDL at tt 1.20 V 25 C against the kit's typ Liberty, within the stated targets."""
from msr.char import kit_validation
from msr.common import BUILD, JOBS


def work(*name):
    d = BUILD.joinpath("tests", "kit_validation", *name)
    d.mkdir(parents=True, exist_ok=True)
    return d


def test_kit_cells_within_validation_targets():
    """sg13g2_inv_1, nand2_1, dfrbp_1 from the kit's CDL at tt 1.20 V 25 C against the kit's typ
    Liberty: median and worst |deviation| of delay, transition, capacitance and leakage within
    msr.char.kit_validation.TARGETS (the setup/hold search is left to python -m msr.char.kit_validation)."""
    res = kit_validation.validate(JOBS, constraints=False, work=work("kitval"))
    for q, (med, worst) in kit_validation.TARGETS.items():
        s = res["overall"][q]
        assert s["n"] >= {"delay": 300, "transition": 300, "capacitance": 9, "leakage": 10}[q], q
        assert s["median"] <= med, f"{q}: median {s['median']:.1%} > {med:.0%}"
        assert s["worst"] <= worst, f"{q}: worst {s['worst']:.1%} > {worst:.0%} at {s['worst_at']}"


