wimsense-tia: chopped output at one input level, +-1 uA range
.param fs = 1u
.param rng = 1
.include conversion.inc
