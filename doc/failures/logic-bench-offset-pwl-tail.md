# Lock-window sweep ran past its end value

**Run:** `signoff sim signoff/akerin.toml logic --corner tt` with the shortened lock-window sweep, model.

**Cause:** ngspice continues a B-source `pwl()` along its last segment instead of holding its last
value. The shortened sweep's end measured −14.8 ps, still falling 2.9 ps a window, where −7 ps was set.

**Fix:** the offset schedule ends with a point at the stop time, so the end value holds. The sweep then
measured +7.6 ps at its start and −6.3 ps at its end.
