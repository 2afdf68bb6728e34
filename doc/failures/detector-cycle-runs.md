# Detector bench: 12 and 22 minutes a corner, and the start of a cycle from its operating point

**Run:** `signoff sim signoff/akerin.toml detector` at tt and ss_hot on f69151b, one run at a time on
the shared machine, then development copies of the bench and single runs of its deck (schematic).

**Seen:** the bench took 12.1 minutes at tt (load 0.8 to 7.6) and 22.3 at ss_hot (load 5.4 to 5.8),
against 7 and 10. Each seed's one transient ran a warm-up cycle and nine measured cycles, with 30 ns
of clock-free settling between the levels, and at the hot corners six code steps with 8 to 22 ns of
settling each: 2.6k points a seed at tt, 4.7k at ss_hot.

**Cause:** the gaps exist only because vctrl and the code step inside the run. Three cycles a level
are more than the zero needs: its offset is read between the two cycles that bracket it.

**Fix:** every cycle is a run of its own from its operating point at its level and code, with pump_en
high. Code 3 runs 0 ps and then 10 ps toward the zero, the same two cycles that bracketed it among
the three before. Codes 2 and 5 run one cycle at 0 ps against code 3's slope. The power-up cycles once
at each level, one period before the state that guesses that level's runs.

**What failed on the way:**

- Dropping the last cycle's falling clock edges. They carry −32 aC at 0 ps (seed 7100 at vmid, tt),
  and the charge after the rising edge's activity differs by 27 aC between 0 and +10 ps, so every
  window keeps its falling edges.
- Holding the whole VCO and the off columns at the nominal voltages, as the old start did. Their
  release reached vctrl inside the window, which opens 0.6 ns after t = 0: a 4 to 15 aC spike from the
  V-to-I amplifier and a tail from the off columns of 0.3 nA at tt and 4 nA at ss_hot (3.5 aC, 0.28 ps).
  The old bench's warm-up cycle and gaps covered the same release. The operating point now solves the
  amplifier and, at 25 C and above, the off columns, and holds the latches and the parked ring only.
- At −40 C Newton does not solve the off columns. Subtracting a clock-free run's window charge from
  each cycle's was within 0.5 aC of a solved start at ss_hot, but at ss_cold seed 7100 at 0.20 V read
  −3.98 ps corrected and −4.37 ps uncorrected against −4.18 ps after a 40 ns lead. The pulses move sp and
  sn and with them the off columns' release. A 300 ns clock-free run at a 10 ns step (52 points) now
  settles the seed's own off columns, ring and held nets first. The current into vctrl still moved by
  −0.28, −0.03 and +0.004 nA after 20, 100 and 300 ns of it.
- The cold corners' operating points with the VCO's amplifier solved. At ss_cold (seed 7116) and
  ff_cold (seed 7124), at 0.45 V, the cycle's operating point did not converge at reltol 3e-5 or 1e-4,
  nor 7124's settling run, with gmin and source stepping failing at the held off columns' devices.
  Solving the off columns from the settled state failed at 0.20 V too. At −40 C the operating point
  now holds the whole VCO as well, as the old bench's did, and the cycles hold it and the off columns
  at the settling run's final voltages and take every other node's guess from it. Both seeds then ran.
- Solving the ring as well. It converges at tt and the hot corners, but only by gmin stepping, 2 to
  5 s an operating point.
- The settling run at trap. At ss_cold seed 7122's settling run at vmid stopped on "timestep too
  small" at node en a few ns after the held nodes' release, while vmid swung from 0.309 to 0.486 and
  0.218 V and back over about 22 ns. It stopped the same way at trtol 1, at a 1 ns ceiling, with
  gear at the default trtol, and with gear loosened to reltol 3e-4 after 0.3 ns. The settling run now
  takes gear (maxord 2) at trtol 1 and stays at reltol 1e-4 throughout; the cycles keep trap.
- The cycles at a 100 ps largest step on the VCO at 66 I_u. In the clean-clone CI run of 2026-12-24
  from 04:10 seed 7107's cycle at 0 ps and 0.20 V stopped at ff_hot on "timestep too small" at node en,
  at the cycle's first clock edge (1.0 ns). Its deck ran through at 50 ps, with gear or at trtol 1.
  The cycles now take 50 ps: 1.11k points a seed at tt against 0.91k, and every figure within 0.36 ps
  at tt and 0.12 ps at ss_cold of the 100 ps runs.
- The operating point at reltol 2e-4: its failure note is on the detector's operating point.
- Two offsets at −10 and +10 ps on one line: the zero moved by up to 0.44 ps against the bracket.

**Check against lock:** two warm-up cycles at the measured cycle's own offset moved seed 7100's
zero-charge offset by 0.02 ps at ss_cold (0.20 V) and 0.05 ps at tt (vmid), within the integration's
own 0.1 ps. The old bench's 0 ps cycle followed a −10 ps cycle in the same run, and that history moved
its charge by up to 11 aC (seed 7112 at 0.20 V, tt: −0.0108 fC then, +0.0001 fC now), which is why
single seeds moved by up to 0.64 ps at tt and 0.81 ps at ss_hot while the figures moved by 0.14 and
0.38 ps.

**After:** commit 859c673, `signoff sim signoff/akerin.toml detector --corner C`, one run at a time.

| corner | minutes before (load) | minutes after (load) | points a seed before | after | worst spe_ps before | after |
|---|---|---|---|---|---|---|
| tt | 12.1 (0.8 to 7.6) | 5.6 (0.8 to 2.1) | 2579 | 907 | 11.90 | 11.77 |
| ss_hot | 22.3 (5.4 to 5.8) | 7.8 (1.8 to 2.0) | 4689 | 1674 | 14.96 | 15.20 |

The largest change of any mean_ps, sigma_ps or spe_ps was 0.14 ps at tt and 0.38 ps at ss_hot,
against a tenth of the margin to 30 ps of 1.81 and 1.50 ps.

With the settling run at gear, the five corners side by side (load 4 to 6), the bench took 8.6 min at
tt, 10.5 at ss_cold, 10.6 at ff_cold, 14.4 at ss_hot and 16.8 at ff_hot. The worst spe_ps was 15.64 ps
at ss_cold and 9.99 at ff_cold, against 15.8 and 9.9 in the clean-clone CI run of 56efabc, which ran
the earlier bench.
