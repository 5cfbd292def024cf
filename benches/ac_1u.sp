wimsense-tia: bandwidth at OUT with the Randles cell, +-1 uA range
.param rng = 1
.include ac.inc
