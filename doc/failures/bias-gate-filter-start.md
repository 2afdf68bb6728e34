# Bias: the gate filter of the fixed-current mirrors took four cuts

The filter puts a pole under the loop's bandwidth on gf, the gate line of the mirrors to the pump unit
(Npcp) and to I0 (Npvc). Every cut below was run on the schematic at tt, the bias block alone with its
outputs into NMOS diodes, powered up from 0 V with the supply and en ramping in 0.2 ns.

**Cut 1:** Rf = 4 MOhm, Cf = 100 fF, shorted after en rises by a PMOS whose gate den lags en through
1 MOhm and 50 fF. I0 was still 3% low 60 ns after the ramp. The PMOS passes the gate level (about
0.40 V) with only 0.2 V of drive once den has risen part way, so it let go of gf before gf had followed
gr, and the rest settled through Rf with Rf*Cf = 0.4 us.

**Cut 2:** Rf = 8 MOhm, Cf = 50 fF, den squared by two inverters, and a PMOS clamp from vdd to gf for
en = 0. I0 settled within 0.1% by 14 ns, but after the bypass opened gf drifted up by 3.4 uV/ns: the
clamp's off current at Vsg = 0 (about 0.17 nA) flowed through Rf and would have left I0 2.4% low at tt.
The clamp was removed. The bypass's release then stepped I0 by -0.37%, which the loop bench's
transistor run saw as a frequency step after its phase step. The noise budget (akerin/noise.py at tt)
then put Rf's own noise at 12.9 ps of jitter for cut 1: the loop integrates it as 1/(Rf*Cf^2), so a
small Cf can't be made quiet by a larger Rf.

**Cut 3:** Rf = 5 MOhm, Cf = 2.5 pF, the bypass a transmission gate on while hold = 1 and for 70 ns after
en rises, and 32 uA of extra tail switched into A1 for the same time. A1 still took about 60 ns to slew
2.5 pF (the switched tail had only 0.1 V of headroom at ta), and with hold low the window ended before
gf settled, leaving I_u 7% low for tens of microseconds. With the extra tail switched off after the
start, A1's systematic offset moved gr by 1.6 mV, a 1.2% step of I0 between the search and lock.

**Fix (cut 4):** Rf = 20 MOhm, Cf = 1 pF (Rf*Cf^2 500 times cut 1's), A1's tail 36 uA at all times with
Ccr = 0.5 pF, and both bypasses transmission gates of 4 fins. I0 is at 95% 24 ns after the ramp and
within 0.1% at 40 ns, with hold high or low, and the release changes I_u and I0 by less than 0.01%.
Leakage on gf moves it 0.6 mV from gr at ff_hot through Rf.
