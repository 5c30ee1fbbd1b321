"""The power-gated block's sign-off gates (tests/test_block.py). A slack below zero fails: timing, and each
electrical limit of msr/block/spec.py (worst slack of the pins against their max transition, capacitance,
fanout). The slow corner's parasitics must lie above the typical ones and the fast corner's below, in each of
resistance, ground and coupling capacitance (their ratio to typ's, msr.block.signoff.parasitics), by 1 % at
least: a corner timed with the nominal RC, or with the other corner's, fails.
"""
from msr.gates import Gate

SETUP_SLACK = Gate("block worst setup slack", "ns", lo=0.0, step=0.001)
HOLD_SLACK = Gate("block worst hold slack", "ns", lo=0.0, step=0.001)
SLEW_SLACK = Gate("block worst max-transition slack", "ns", lo=0.0, step=0.001)
CAP_SLACK = Gate("block worst max-capacitance slack", "pF", lo=0.0, step=0.0001)
FANOUT_SLACK = Gate("block worst max-fanout slack", "", lo=0.0, step=1)
RC_SLOW = Gate("slow corner's RC over typ's", "x", lo=1.01, step=0.001,
               why="the max RC lies above the nominal in R, ground C and coupling C")
RC_FAST = Gate("fast corner's RC over typ's", "x", hi=0.99, step=0.001,
               why="the min RC lies below the nominal in R, ground C and coupling C")
