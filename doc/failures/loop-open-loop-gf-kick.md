# Loop bench: the open-loop ring slow by the I0 mirror's gate kick

**Run:** the clean-clone CI run of 2026-12-24 from 04:10 (commit c010fef, the VCO at 66 I_u), loop
bench at every corner (schematic).

**Seen:** the bench stopped on its open-loop check at ff_hot and ff_cold: the ring ran at 4.9496 and
4.9448 GHz, 1.01% and 1.10% under 5 GHz, against its 1.0% bound. At tt, ss_hot and ss_cold it ran
0.95%, 0.69% and 0.75% slow. On the VCO at 22 I_u the open-loop rings had run 0.2 to 0.4% slow.

**Cause:** at the end of each open-loop run the I0 mirror's filtered gate gf sat above its source gr:
5.3 mV at ff_hot, 3.6 mV at tt and 2.9 mV at ss_hot, where the bias's settling run had left them
within 0.1 mV. The open-loop run starts from the settled nodes without an operating point (uic), and
in its first 5 ps the mirror's source node svc rose from 0.04 V to 0.62 V and iu_vco from 0.39 to
0.53 V (tt). Through the capacitance of the mirror's 264 fins that start moved gf by 3.6 mV against
gr. With hold low and the enable delay long past, Rf (20 MOhm, Cf 1 pF) keeps such a kick for
microseconds, so I0 ran low for the whole run. The kick grew three times with the mirror. In the
product the ring starts during the search, with hold high, where Rf is bypassed.

**What failed on the way:** starting iu_vco at the settling run's diode voltage instead of 0 V (it was
left out of the nets handed over). The open-loop rings ran exactly as slow as before: the kick comes
from svc, not from iu_vco.

**Also failed:** the bypass left on through the step run as well. gf went on settling there, the ring
drifted, and the last 10 cycles read 26.1 ps at tt (model 12.0 ps), against 8.3 ps with the kick.

**Fix:** the open-loop run starts the bias's enable delay as if en had just risen (den and dens low,
denb high, `start_nodes` in benches/loop.py), so Rf's bypass is on through the open-loop run, as it is
while the ring starts in the search; gf returns to gr within a few ns (0.2 mV at 7.4 ns, tt). The step
run takes the delay's nodes back from the bias's settled state (`resume_nodes`), so Rf holds gf
through it, as in lock. `signoff sim signoff/akerin.toml loop --corner C` (schematic):

| corner | open-loop error, kicked | after | last 10 cycles, transistors / model | model_agreement |
|---|---|---|---|---|
| tt | −0.95% | −0.43% | 15.9 / 12.0 ps (8.3 ps kicked) | 4.7% (7.5% kicked) |
| ff_hot | −1.01% | −0.22% | 19.7 / 16.7 ps | 3.3% |
| ff_cold | −1.10% | −0.11% (the open-loop run is the same in both forms) | from CI | from CI |

The rows at every corner are in the README from CI.
