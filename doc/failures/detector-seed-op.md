# Detector bench: the seeds' operating point did not converge

**Run:** the detector deck started from its operating point (no `uic`; supply, en, hold low and the code
at their lock levels from t = 0), seeds 7100 and 7101 and the nominal cells at tt and ss_cold, through a
copy of the bench outside signoff (schematic).

**What failed:** at tt seed 7101 stopped before the transient: dynamic gmin, true gmin and source
stepping failed, then "Transient op failed, timestep too small ... trouble with node en". Seed 7100 got
through by source stepping (about 15 s). At ss_cold the nominal cells failed the same way, also with a
150 ns power-up's node voltages as .nodeset.

**Cause:** nodes that only leakage holds at DC: the parked ring's nodes and its starved inverters'
inner nodes, the detector's latches in reset, and the inner nodes of the pump's off columns (columns 4
to 7 at code 3). The kit's compiled model has no voltage limiting, so Newton does not settle on them
(as in the notes on the VCO and detector operating points). At -40 C the bias's enable delay made it
worse: after 150 ns of power-up its node (an RC of about 200 ns) was still at 0.27 V, far from vdd.

**Fix:** the bench powers up the nominal cells once a corner (benches/detector_start.sp, 150 ns with
`uic`, the enable delay started at vdd and hold high for the first 100 ns) and gives every seed's
operating point those voltages: as .ic for the detector, the VCO and the pump's off-column inner nodes
(held during the operating point, released at t = 0) and as .nodeset for the rest. The bias block,
the pump's active columns with its replica and dump loops, vmid and the filter are solved with the
seed's own mismatch. Seeds 7100 and 7101 then converged by plain Newton at tt and ss_cold in under a
second.

**Seen again at ss_cold** (`signoff sim signoff/akerin.toml detector --corner ss_cold`, with gmin stepping
skipped): seed 7107's operating point failed after "singular matrix: check nodes n.xcp.nsk62#t and
xcp.sk6_1" on Newton's first try and a failed source stepping. With gmin stepping left on it converged
(dynamic gmin stepping, about 4 s). The bench now lets a singular matrix at a device's internal node
pass only when it comes before the log's note that stepping completed; any later one voids the run.
In the full run only seed 7107 needed stepping. Holding the whole pump instead left seed 7101's replica loop starting from the nominal state,
and its offsets moved by up to 2 ps with 10 ns to settle. Each seed's run checks I_u at t = 0 (2 to
8 uA), so a seed that lands in the beta multiplier's zero-current state stops the bench by name.
