# model: vctrl is about 22 mV under vmid when the band search's first count starts

Run: `akerin.model.cold_start` on the made-up table, tt, N = 16, RTL band search (Verilator),
build/runs/model_cold: `hold_error_mv` = 22.0 (Icarus build: 21.9).

What the model shows: the hold buffer drives vctrl, but C1 (20 pF) charges through the filter's R (5 kΩ)
plus the buffer's Rout and hold gate (1 kΩ assumed at tt): τ = (R + Rout)·C1 = 120 ns, and the first count
starts 34 reference cycles (109 ns) after the reset release. vctrl sits at vmid − (vmid − vC1)·Rout/(R +
Rout), about 22 mV low (vctrl 0.3035 V, C1 at 0.194 V at 112 ns), so the first band decision judges a
ring running about 4.6% slow (Kvco/f = 1/(vctrl + V0) ≈ 2.1 /V), a third of the largest band step (15.7%, DR-2).
The row hold_settle asks for ≤ 10 mV (design review DR-1).

Not fixed in the model (the model reports it: it is a property of the filter and the hold gate). Options
for the filter and bias owners: put the hold gate on the C1 node (or a second gate there), so C1 charges
through Rout alone (τ ≈ 20 ns); or a longer settle (about 4τ = 480 ns, which the lock-time budget can't
spare). The model's `r_hold` and `i_hold` take the hold bench's fitted Rout and drive when they exist.
