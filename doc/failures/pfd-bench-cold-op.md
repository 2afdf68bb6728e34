# pfdcp_dev bench: no operating point at -40 C

**Run:** `signoff sim dev/pfd-cp-lpf.toml pfdcp_dev --corner ss_cold`, the deck that started each
transient from an operating point. The same deck ran at tt.

**What happened:** "Transient op failed, timestep too small" after gmin and source stepping; every node
NaN (ref, fb, en, hold ...). The pump alone (DC deck) converged at ss_cold once its off columns had no
floating stack (see the note on the pump's off PMOS stacks at -40 C), so the rest came from the detector's latches and
the stand-in sources: the kit's compiled BSIM-CMG has no voltage limiting, the static latches have
several DC solutions, and at -40 C the off-currents no longer pin the inner nodes of off stacks (the
detector's PMOS pull-up pairs ua2/uq3/da2/dq3). A 1-fin NMOS diode fed by an ideal 2 uA source alone
solved to 0 V at ff_cold.

**Fix:** every run of the bench is a power-up with `uic`: the supply and the static controls ramp from
0 V in 0.1 ns with en low (the detector's reset holds both flops), the filter's nodes start at their `.ic`
level, and the first reference edge comes at 1.5 ns. The same bench then ran at ss_cold. Nothing in the
blocks changed for this; a deck that needs an operating point of the detector at -40 C (the loop deck)
should start the same way.
