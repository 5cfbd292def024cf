* Transient numerics of the chopped benches.
* abstol = 100 pA was set while hunting the clock-edge failures (Design failures, Benches) and kept; every
*   figure of record was taken with it.
* trtol = 30 saves a third of the time points and moves the output averages by under 2 uV.
.option abstol=1e-10 trtol=30
