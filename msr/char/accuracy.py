"""The stated agreement of lib/ with a fresh ngspice deck (tests/test_liberty.py, test_liberty_entries.py):
each figure is the fresh deck's value over the table's, or a level as a fraction of VDD."""
from msr.gates import Gate

# a delay at a slew and load between the table's points, against the table's interpolation
OFF_GRID = Gate("fresh-deck delay over the table's, off the grid", "", lo=0.9, hi=1.1, step=0.001)
# a clock edge's energy that moves no output (passive internal_power), at an off-grid slew
PASSIVE = Gate("fresh-deck clock-edge energy over the table's", "", lo=0.8, hi=1.2, step=0.001)
# Q through a CLK fall at the Liberty's max_transition: its least level, D != Q (a 1 held)
HELD = Gate("Q's least level while held through a slow CLK fall", "of VDD", lo=0.9, step=0.001)
# The leakage per supply (tests/test_liberty.py, tt 25 C schematics): msr_aobuf_1 has no device on VDD,
# so VDDAO carries its whole leakage; msr_hdr_4 asleep leaks its switch's off current into a discharged
# rail, 27.5 x what it leaks with the rail held at the supply (a description that forgets the rail)
AOBUF_VDDAO_SHARE = Gate("msr_aobuf_1 VDDAO's share of its leakage", "", lo=0.99, step=0.001)
SWITCHED_RAIL = Gate("msr_hdr_4 asleep: leakage into the discharged rail over the held one", "", lo=15, step=0.1)
