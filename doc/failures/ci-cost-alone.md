# CI: over its 45 minutes and 300 core-minutes with the machine to itself

**Run:** the clean-clone `.ci/run` of 2026-12-23 from 16:48 (HOME empty, CI=true), commit 56efabc, with
nothing else on the machine. It ended SIGNOFF OPEN with exit 0: every row met but the two flow rows,
whose part is not built, and all three planted faults caught.

**Seen:** 60.0 minutes (spec 40.1, faults 19.1) and 355.5 core-minutes (303.2 benches, 52.3 fault
reruns), against 45 minutes and 300 core-minutes. The earlier estimate of about 44 minutes and 260
core-minutes, taken from the run of 11:54, did not hold.

| bench | minutes a corner | core-minutes | fault rerun |
|---|---|---|---|
| detector | 15.4 to 16.0, 25.1 at ss_hot and 26.2 at ff_hot | 98.5 | |
| loop | 15.2 to 16.1 (step run 9.3 at tt) | 77.6 | |
| model | 6.1 to 6.8 (ring table 2.6 at tt) | 32.2 | lpf_c1_tenth, 6.1 to 6.6 at each corner |
| pump | 5.0 to 6.4 | 27.9 | |
| buffer | 4.2 to 4.9 | 22.9 | |
| vco | 2.4 to 2.7 | 12.7 | |
| logic | 10.2 (tt only) | 10.2 | logic_window_rising_edge, 12.4 |
| selector, hold, selstop | 1.3 to 2.1, 1.3 to 1.9, 0.8 to 1.0 | 21.1 | selector_rising_edge, 1.4 to 2.0 |

**Cause:** four parts, read from the run's folders.
- A bench runs slower when eight run side by side than when fewer do. The 11:54 run, on which the
  estimate rested, stopped several benches early, so its other benches shared the machine with fewer
  runs (loop 635 to 650 s a corner there, 914 to 966 s here; pump 241 to 260 s there, 303 to 385 s here).
- signoff starts the benches in the order of the rows in the limits file (vco, model, hold, pump,
  detector, selector, buffer, loop, logic, selstop), not in the configuration's order. The loop bench
  starts about 20 minutes in and ends the spec phase. With 303 core-minutes of benches on 8 cores the
  phase cannot end before about 38 minutes whatever the order.
- The fault reruns of one fault run two at a time, and the faults run side by side. The model bench's
  five reruns of lpf_c1_tenth therefore take three rounds of about 6.3 minutes, 19 minutes in all, and
  the logic bench's rerun 12.4 minutes.
- This issue's changes added to the benches: the loop's pump-off run (1.4 minutes a corner), the ring
  table's longer windows (5.5% more table), and the pump's noise runs in the model bench (0.1 to 0.2
  minutes a corner).

**Attempt 1 (commit 86d9163):** the benches and faults were listed longest first in
signoff/akerin.toml, so that the hot corners' detector runs would start at once. It had no effect,
because signoff schedules by the rows' order, and its comments were taken out again.

**Not fixed.** The ways open, each of which moves work and not a limit:
- The lpf_c1_tenth fault sets the fault phase through three rounds of the model bench, so each minute
  taken off the model bench takes three off the run. The ring table (2.6 minutes of the model's 6.1 at
  tt) and the noise budget's ring transient (1.1 minutes) are its largest parts.
- The logic fault can be caught by the logic's own RTL bench (`make rtl-test` fails with it applied:
  "check failed ... no lock" in tb_akerin_ctrl.sv), which takes seconds where the logic bench's rerun
  takes 12.4 minutes.
- The detector's 30 seeds each run the three levels in one transient with 30 ns of clock-free settling
  between them, and the hot corners add 8 to 22 ns of settling after each code step; separate runs from
  each level's own operating point would drop that settling.
