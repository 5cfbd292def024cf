wimsense-tia: chopped 1 kHz full-scale sine, +-1 uA range
.param fs = 1u
.param rng = 1
.include sine.inc
