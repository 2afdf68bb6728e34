# Model bench: 6.8 core-minutes a corner against a 3.5 aim

**Runs:** `signoff sim signoff/akerin.toml model --corner tt` and `--corner ss_hot` on commit f69151b
(before), on main at 97af118 (the ring table's cut merged) and on this branch at f0b7ebc, each alone,
on a machine shared with other designers at load 4 to 7. Core-minutes count the bench's wall time and
each cold start's process beside it. Model figures on schematic block fits.

**Seen:** at tt the bench took 4.7 min of wall time, 5.8 CPU-minutes and 6.8 core-minutes. The ring
table took 2.0 min, the five cold starts side by side 2.5 core-minutes, the ring transient of the noise
budget 0.9 min and the detector fit 0.3 min.

**Cause:** the block runs and the noise transients evaluated every unit of the bias block's, the VCO's
and the pump's arrays on its own, the detector fit stepped at 5 ps through the bias's start, and every
cold start ran 0.5 us past the lock time's limit.

**Fix:**

- The detector fit runs a power-up at 25 ps and clocks seven 1 GHz cycles from its end
  (blockfit-detector-unsettled-bias.md).
- The block runs and the noise transients read identical parallel transistors as one instance (as the
  ring table does), and their decks save only what they write.
- The divider fit runs four fb periods in place of five (t_div moves by 0.0003 ps at tt and ss_hot).
- The noise settling run is 4 ns, the ring transient's restart 1 ns and its injection windows 1 ns
  (noise-isf-run-cuts.md).
- The cold starts run to 3.1 us in place of 3.5 us.

| run | tt: wall, CPU, core-minutes | ss_hot: wall, CPU, core-minutes |
|---|---|---|
| before (f69151b) | 4.7, 5.8, 6.8 | 4.7, 5.8, 6.7 |
| main with the ring table's cut (97af118) | 3.2, 4.4, 4.4 | 3.3, 4.4, 4.7 |
| this branch (f0b7ebc) | 2.3, 3.3, 3.7 | 2.2, 3.2, 3.6 |

Every figure moved by under 0.02 of its margin against main at both corners. Every fitted parameter
but the detector's is unchanged to its printed digits, except the pump's dn current at 0.45 V at ss_hot
(13.14 to 13.13 uA).

| figure | tt, main | tt, branch | ss_hot, main | ss_hot, branch |
|---|---|---|---|---|
| lock_time_us | 2.378 to 2.583 | N = 13 one cycle earlier, N = 14 one later | 2.583 to 2.788 | the same |
| vctrl_lock_v | 0.3105 to 0.3772 | within 0.01 mV | 0.2850 to 0.3700 | within 0.011 mV |
| bw_mhz | 7.336 to 8.199 | within 0.0006 MHz | 7.115 to 8.118 | within 0.0004 MHz |
| pm_deg | 61.39 to 64.52 | within 0.001 deg | 60.68 to 64.26 | within 0.001 deg |
| jitter_ps | 3.491 to 3.528 | 0.008 to 0.009 ps lower | 4.383 to 4.417 | 0.011 ps lower |

**Still over the aim:** the core-minutes stay 3 to 6% over 3.5 here and will read higher in CI, where
eight benches share the machine. The five cold starts side by side are now the largest part (1.7
core-minutes at tt for about 1.2 CPU-minutes), then the ring table (0.95 min) and the ring transient
(0.3 min). Run one after another, the cold starts would cost about 1.1 core-minutes and add about
0.7 min of wall time.
