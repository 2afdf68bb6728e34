# Loop bench: the bias's start and the pump's start moved the step run

**Run:** `signoff sim signoff/akerin.toml loop --corner tt` with the first model bench's structure (one
open-loop run of 24 ns, the step at the fifth fb edge, the run sized by the model's settling: 22 cycles,
86 ns), 03:22 to 03:39.

**What happened:** agreement_pct 20.17 (row model_agreement, at most 20; 4.6 in the clean-clone run
before) and phase_error_ps 20.6. The transistor error decayed with a slow positive tail (+7.3 ps after
22 cycles) where the model undershot to -11 ps.

**Cause:** the run powers up from 0 V, so the bias block starts inside it. A run of the bias alone at tt
showed its gate filter's bypass releasing at 33 ns with I_u and I0 0.37% lower, a -0.11% step of the
ring's frequency 17 ns after the phase step. The revised bias (gate filter of 1 pF, bypass released near
69 ns) takes 30 to 40 ns for I0, longer than the 16 ns the run waits, and the revised pump couples its
replica loop to vctrl through 1 pF, so a power-up with the filter preset moved vctrl by 0.19 V in 4 ns.
Waiting for the bias inside the run would cost about 6 minutes a corner.

**Fix:** a run of the bias, detector and pump alone (vctrl held at the start voltage, 200 ns, 20 ps
steps, about 30 s) gives their settled node voltages; both transistor runs start from them with the
supply already up, so only the VCO, divider and selector start inside the run. With that, vctrl stayed
within 6 mV of its start in a 16 ns open-loop run at tt; the ring's own V-to-I start (about 7 ns) still
needs the 16 ns before the step.

**Second attempt:** the first bench run with the preset state stopped on its open-loop bound: the
ring ran at 3.707 GHz, 25.9% under 5 GHz. With uic, ngspice starts a capacitor to vdd as if vdd were at
0 V, so the gate filter's node (1 pF to vdd) started at 1.02 V instead of 0.32 V and I0 was cut off.
`.ic v(vdd)` in the deck puts the capacitor's starting voltage right; the filter node then stayed at
0.3235 V and the V-to-I followed vctrl within 1 ns.
