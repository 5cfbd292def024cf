* Transient numerics of the chopped benches.
* abstol = 100 pA was set while hunting the clock-edge failures (Design failures, Benches) and kept; every
*   figure of record was taken with it.
* trtol = 30 saves a third of the time points and moves the output averages by under 2 uV.
* Every chopped deck also limits the step to 0.1 us in its tran line. Longer steps let Newton diverge while
*   the output slews, and ngspice cannot cut back from a diverged attempt of a compiled model.
.option abstol=1e-10 trtol=30
