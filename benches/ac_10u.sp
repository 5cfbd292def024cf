wimsense-tia: bandwidth at OUT with the Randles cell, +-10 uA range
.param rng = 0
.include ac.inc
