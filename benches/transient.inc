* Transient numerics of the chopped benches.
* reltol = 3e-4 (set in the configuration) and abstol = 1 nA moved the offset by under 3.2 pA against 1e-4 and
*   100 pA, which were set while hunting the clock-edge failures (Design failures, Benches).
* trtol = 30 saves a third of the time points and moves the output averages by under 2 uV.
* Every chopped deck also limits the step to 0.2 us in its tran line. Longer steps let Newton diverge while
*   the output slews, and ngspice cannot cut back from a diverged attempt of a compiled model. The power-up
*   deck keeps 0.1 us.
.option abstol=1e-9 trtol=30
