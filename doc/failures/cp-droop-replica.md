# cp: up current drooping at 0.45 V and down current at 0.20 V

**Run:** akerin.pumpchar.iv (bias and pump, up and dn held on in turn, vctrl forced), code 3, through
`signoff sim` at ss_hot and tt, with the bias block of the same tree.

**What failed:** the source stack and its switch have about 0.17 V below vdd at 0.45 V and 0.665 V,
and at 125 C a stack needs about 4 kT/q of that to saturate. Before the change the up current was
9.5% under the down current at 0.45 V and 7.4% over it at 0.20 V at ss_hot (12.79/11.88 uA and
11.64/12.80 uA up/dn); the first cut's figures with the first bias block were +8.6% and -13.9%.
A mismatch of 14% over a 55 ps overlap is 7.6 ps of static phase error before any random term.

**First attempt:** a replica of the code-3 source and sink into a node rx, with an amplifier comparing
rx to vctrl and adding its current to the 4-column PMOS diode. The loop had a gain of about 0.7 at
0.45 V at ss_cold, where the replica source nears triode (its own gain about 4, the amplifier's current
into the diode about 0.18): rx stayed 31 mV under vctrl and the up current came out 6% high. With
Crx (100 fF) to vss, a 110 mV step of vctrl left rx behind, the amplifier drove vpb to 0.08 V and the
up current reached 47 uA for several ns.

**Fix:** the leg and the diode are one column each (the loop corrects their mismatch, and their small
current lets the amplifier move vpb with a gain of about 20), the amplifier's tails are 20 uA, and
Crx is 1 pF from rx to vctrl, so rx follows a step of vctrl at once. After, at ss_hot: 11.92/11.72 uA
(+1.7%) at 0.20 V, 12.51/12.44 uA at 0.30 V, 12.51/12.69 uA (-1.4%) at 0.45 V; at tt, ss_cold and
ff_cold within 0.3% over 0.20 to 0.45 V; at ff_hot +2.6% at 0.20 V and within 0.4% above 0.25 V.

**Still open:** the loop settles a 50 mV step of vctrl in about 6 ns and needs more than 10 ns to leave
saturation below 0.15 V or above 0.5 V; while it settles, Crx carries its current into vctrl. The
pump's characterisation sweeps from vmid outward with 10 ns a level for this reason.
