"""The power-gated block's sign-off gates (tests/test_block.py): a slack below zero fails."""
from msr.gates import Gate

SETUP_SLACK = Gate("block worst setup slack", "ns", lo=0.0, step=0.001)
HOLD_SLACK = Gate("block worst hold slack", "ns", lo=0.0, step=0.001)
