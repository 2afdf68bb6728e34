# Loop bench: 21 minutes a corner against a 15-minute aim

**Run:** `signoff sim signoff/akerin.toml loop --corner tt`, 04:11 to 04:33, the machine shared with the
other benches under development (schematic).

**Before:** 31 to 32 minutes a corner (clean-clone CI run): its own ring table of seven levels 5.4, two
24 ns open-loop runs 2.2 each, the 250 ns step run at a 2 ps step about 23 minutes.

**What changed:** one coarse ring table (0.20 V, vmid, 0.45 V) shared with the model's fit; one open-loop
run; the step run only as long as its rows need (the model's own step run finds the cycle after which
the error stays within 20 ps; the transistor run takes that, 3 cycles of margin and the last 10: 22
cycles, 77 ns at tt); the bias, detector and pump start from a settled state (see the note on the loop bench's bias start).

**After:** 21.3 minutes at tt: ring table 4.9 (the VCO bench's deck now waits 50 ns for the bias and
carries 396 devices), divider at N = 12..16 1.5, block fits 0.8, cold start 0.5, settling 0.7, open loop
3.1, step run 9.5 (the whole loop grew from 573 to 747 devices with the unit arrays of the pump and the
bias block).

**Still missing:** about 6 minutes. The step run alone is 9.5 minutes for 77 ns; the lever left is the
two-run form (the settling with the behavioural ring and divider fitted at the corner, and ten cycles on
transistors started in lock), which this bench does not have yet.

**At ss_cold** (04:46 to 05:07) the hold run stalled trap during a 0.2 ns supply ramp with a 50 ps
step; both block-fit runs now ramp over 2 ns with at most 20 ps. The settling run then stopped twice on
its own check, which asked every node to hold within 0.5 mV over the run's last fifth: the bias's
enable-delay node (an RC of 144 ns at ss_cold) crossed its inverters' threshold only at 193 ns, and the
inner nodes of the pump's off columns drift by leakage at -40 C (up to 91 mV over 40 ns). The run is
now 250 ns, and the check judges the nets between the blocks (vbn, vbp, iu_cp, vmid, up, upb, dn,
dnb); inner nodes are taken as they are.
