# cp: operating point NaN at -40 C from off PMOS stacks

**Run:** development decks of akerin_cp alone (DC, vctrl forced), ss_cold, tt at -40 C and ff_cold,
first cut of blocks/akerin_cp.sp (current code switched by the gate line of all four devices of a column).

**What failed:** at -40 C the operating point never converged (gmin and source stepping failed, every node
NaN) whenever a code bit was 0; at 25 C and 125 C it was fine. Bisecting the block pointed at the PMOS
source columns: a stack of four PMOS with all gates at vdd has three inner nodes tied only through off
devices. A four-PMOS off stack alone, vdd to 0.3 V, solves to sane inner voltages at -25 C and to -7.9 kV
at -40 C: the compiled BSIM-CMG has no voltage limiting, and the cold off-current is too small to pin the
nodes.

**Fix:** only the device of a column at the rail (top PMOS, bottom NMOS) takes the code's gate line; the
other three stay on their bias, so the inner nodes of an off column sit at sp (sn) through on devices.
ss_cold then converges (Iup 15.3 uA, Idn 15.9 uA at 0.325 V, code 3).

**Still open:** ff_cold (-40 C, 0.735 V) does not converge even with the reference stack alone when it is
fed by an ideal 4 uA source, nor does a single 1-fin NMOS diode fed by 2 uA (it solves to 0 V). A
`.nodeset` near the bias fixes the single diode but not the whole pump. The real bias block (a PMOS
source bounded by vdd) may behave better; the loop deck needs the check. Any block with off PMOS stacks
(NOR-type gates) may meet the same at -40 C.
