"""A damaged test module (tests/test_unmet.py): a skip and an xfail that do not read the unmet list."""
import pytest


@pytest.mark.skip(reason="not yet")
def test_a():
    pass


@pytest.mark.xfail(strict=True)
def test_b():
    assert False
