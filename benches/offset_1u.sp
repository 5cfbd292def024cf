wimsense-tia: chopped offset at zero input and a half-scale point, +-1 uA range
.param fs = 1u
.param rng = 1
.param gap = 100n
.include offset.inc
