wimsense-tia: chopped 21-level staircase, +-1 uA range
.param fs = 1u
.param rng = 1
.include dcsweep.inc
