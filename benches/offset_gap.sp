wimsense-tia: chopped offset with a 1 us clock gap, +-10 uA range
.param fs = 10u
.param rng = 0
.param gap = 1u
.include offset.inc
