* akerin_lpf: passive second-order loop filter with the hold gate.
*
*   vctrl --R-- nz --C1-- vss, C2 from vctrl to vss. First cut R = 5 kOhm, C1 = 20 pF, C2 = 0.67 pF:
*   C1/C2 = 30, zero 1/(2 pi R C1) = 1.6 MHz (about fc/5), pole 1/(2 pi R C1 C2/(C1+C2)) = 49 MHz.
*   All three are ideal and move with the corner's rspread / cspread.
*
* Hold gate: a transmission gate vctrl <-> vmid, on while hold = 1 (holdb = 0). vmid = 0.465 vdd
* (0.31..0.34 V), so both devices conduct at mid-rail: the NMOS with Vgs = vdd - vmid ~ 0.36 V, the
* PMOS with Vsg = vmid ~ 0.31 V. 8 fins each give <= 2 kOhm at ss_cold (see benches/pfdcp_dev.sp).
*
* The block has no vdd port. PMOS bulk: on holdb. The kit's BSIM-CMG cards here carry no junction
* section: with no junction areas on the instance the 4th terminal draws no current and does not move
* the threshold (checked: drain current the same to 1e-6 with the bulk anywhere in 0..0.7 V). With
* junction areas given, the default junction diodes appear between source/drain and the 4th terminal:
* on holdb they are reverse-biased (bulk at vdd, S/D at 0.2..0.45 V) whenever the gate is off, so
* vctrl sees no forward-diode leakage in lock; while hold = 1 they are forward-biased by ~0.3 V at most,
* a few nA from vmid's buffer, harmless. The NMOS bulk is at vss (reverse-biased always).
*
* Ports: vss vctrl vmid hold holdb. hold/holdb 0..vdd from the logic (complementary, driven).
.subckt akerin_lpf vss vctrl vmid hold holdb
R1     vctrl  nz   {5k*rspread}      $ loop-filter resistor: sets the zero with C1 and the loop's damping
C1     nz     vss  {20p*cspread}     $ integrating capacitor: zero at 1.6 MHz
C2     vctrl  vss  {0.67p*cspread}   $ ripple capacitor: C1/C2 = 30
Nhn    vctrl  hold  vmid  vss    nmos_lvt l=20n nfin=8   $ hold gate NMOS: 8 fins for <= 2 kOhm with the PMOS at ss_cold
Nhp    vctrl  holdb vmid  holdb  pmos_lvt l=20n nfin=8   $ hold gate PMOS: bulk on holdb (see above)
Cw1    vctrl  vss  {cwire}
Cw2    nz     vss  {cwire}
.ends akerin_lpf
