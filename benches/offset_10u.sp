wimsense-tia: chopped offset at zero input and a half-scale point, +-10 uA range
.param fs = 10u
.param rng = 0
.param gap = 100n
.include offset.inc
