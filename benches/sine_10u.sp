wimsense-tia: chopped 1 kHz full-scale sine, +-10 uA range
.param fs = 10u
.param rng = 0
.include sine.inc
