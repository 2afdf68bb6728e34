# model: vctrl is about 22 mV under vmid when the band search's first count starts

Run: `akerin.model.cold_start` on the made-up table, tt, N = 16, RTL band search (Verilator):
`hold_error_mv` = 22.0 (Icarus build: 21.9).

What the model shows: the hold buffer drives vctrl, but C1 (20 pF) charges through the filter's R (5 kΩ)
plus the buffer's Rout and hold gate (1 kΩ assumed at tt): τ = (R + Rout)·C1 = 120 ns, and the first count
starts 34 reference cycles (109 ns) after the reset release. vctrl sits at vmid − (vmid − vC1)·Rout/(R +
Rout), about 22 mV low (vctrl 0.3035 V, C1 at 0.194 V at 112 ns), so the first band decision judges a
ring running about 4.6% slow (Kvco/f = 1/(vctrl + V0) ≈ 2.1 /V), a third of the largest band step (15.7%).
Row hold_settle allows at most 10 mV.

Cause: the filter and the hold gate, not the model, which only reports the error. The ways out were the
hold gate on C1's node, so that C1 charges through Rout alone (τ ≈ 20 ns), or a longer settle (about
4τ = 480 ns).

Fix: the longer settle. Every search waits FIRST_COUNT_CYC = 128 reference cycles with hold = 1 before
its first count (rtl/akerin_pkg.sv), and the model and the hold bench take that time from the RTL. The
model's hold path is fitted at the corner from a hold run of the bias and filter (akerin/blockfit.py).
Row hold_settle reads 2.61 mV at worst (ss_cold) in the clean-clone CI run of 2026-12-23 from 00:38.
