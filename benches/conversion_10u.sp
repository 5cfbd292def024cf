wimsense-tia: chopped output at one input level, +-10 uA range
.param fs = 10u
.param rng = 0
.include conversion.inc
