wimsense-tia: chopped 21-level staircase, +-10 uA range
.param fs = 10u
.param rng = 0
.include dcsweep.inc
