# Noise budget: the PMOS side's control gain was taken across two steps

**Run:** `signoff sim signoff/akerin.toml model --corner tt` and `--corner ss_hot` (schematic noise
sources, model loop) before the fix, with `--out build/sig-model-before-tt` and
`--out build/sig-model-before-ss_hot`.

**What happened:** the budget's largest share was the PMOS copy and diode (Nmp, Npd), 1.94 ps at tt and
2.05 ps at ss_hot. The printed df/dV(pd) was −40.4 GHz/V at tt and −28.3 GHz/V at ss_hot.

**Cause:** the ring transient steps 3 µA into iu_vco, then removes it while it steps 3 µA into pd.
df/dV(pd) was taken from the iu window to the pd window, so the frequency and pd moves of removing the
iu step (pd follows iu_vco through Nmp) were counted in the pd gain. Against the base window the same
run gives −25.6 GHz/V at tt, so the share was about 2.5 times too large in power.

**Fix:** `akerin.noise.control_gains` takes each gain against the base window, in whatever order the
steps come, and fails when iu_vco has not come back to its base for the pd step. The bench prints each
window's frequency and node voltages. tests/test_noise.py steps a synthetic ring, f = a·v_iu + b·v_pd
with pd following iu_vco, in both orders and with a and b swapped.

| corner, worst ratio | df/dV(pd) before | after | PMOS copy and diode before | after | jitter before | after |
|---|---|---|---|---|---|---|
| tt, N = 13 | −40.4 GHz/V | −25.6 GHz/V | 1.94 ps | 1.23 ps | 4.27 ps | 3.99 ps |
| ss_hot, N = 16 | −28.3 GHz/V | −18.4 GHz/V | 2.05 ps | 1.34 ps | 4.54 ps | 4.27 ps |

The reruns after the fix went to `build/sig-model-after-tt` and `build/sig-model-after-ss_hot`.
Every other share is unchanged, and the PMOS side is now the fifth largest source at both corners,
after the V-to-I's Mvi and Mvc, the diode Nd, the V-to-I amplifier and the filter resistor.
