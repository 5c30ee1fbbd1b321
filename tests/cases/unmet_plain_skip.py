"""A damaged test module for tests/test_unmet.py: two marks that do not read the unmet list."""
import pytest


@pytest.mark.skip(reason="not yet")
def test_a():
    pass


@pytest.mark.xfail(strict=True)
def test_b():
    assert False
