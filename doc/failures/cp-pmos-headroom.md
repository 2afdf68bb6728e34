# cp: up current falls at the top of the control range

**Run:** DC decks of akerin_cp (vctrl forced, code 3) at ss_hot and tt, and
`signoff sim dev/pfd-cp-lpf.toml pfdcp_dev --corner tt`.

**What failed:** with 2-fin PMOS units and 2-fin steering switches, Iup at vctrl = 0.45 V was 14.3 uA at
tt (-7% from its value at 0.325 V) and 12.7 uA at ss_hot (-20%). The PMOS steering switch has only
Vsg = v(sp) (~0.45 V) of drive, so sp rose 0.13 V above vctrl (0.22 V at vctrl = 0.2 V) and left the
source stack too little of vdd - vctrl.

**Fix:** PMOS steering switches 6 fins (NMOS 4), PMOS source and diode units 3 fins (lower Vsg, more
room). ss_hot at 0.45 V: 13.9 uA (from 12.7).

**Still open:** at ss_hot the up current still drops 10% from 0.325 V to 0.45 V (13.9 uA, up/dn -13.9%);
a larger PMOS switch, or an up current trimmed per band (the icp code) are the next steps.

**Later:** the replica loop added to the pump sets the source to the sink's current at the
control voltage in use, which removes this droop at every corner (within 3% over 0.20 to 0.45 V).
