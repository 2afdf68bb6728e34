* akerin_cp: current-steering charge pump with a replica-held dump node and a 3-bit current code.
*
*   Icp = (icp + 1) * I_u, I_u = 4 uA sourced by akerin_bias into iu_cp; default code 3 = 16 uA.
*   An always-on PMOS source (into node sp) and NMOS sink (out of node sn) are each switched between
*   vctrl (up = 1 / dn = 1) and a dump node that a unity-gain amplifier holds at vctrl, so sp and sn
*   do not move when the switches change over (no charge sharing into vctrl).
*
* Matching (DR-6): the mismatch draw is per device instance, so every current source and its mirror
* reference is an array of unit instances. Unit column = 4 in series x nfin 2 (NMOS) or 3 (PMOS)
* (L = 4 x 20 nm in effect: the stack cuts DIBL). At code 3 the sink and the source are 4 columns each
* (4 x 4 = 16 draws, sigma/4); the NMOS run at 2 uA a fin where gm/I is ~12 /V (tt): 12 mV per device
* gives ~3.5% per array. The PMOS take 3 fins for headroom (lower Vsg: at ss_hot and vctrl = 0.45 V
* the source keeps 87% of its current instead of 80%) at a slightly higher gm/I. up vs dn passes the leg, the PMOS diode, the source and the
* sink arrays (the NMOS reference is common to both): 3 sigma(dI/I) ~ 21%, the plan's budget.
*   NMOS reference: 8 series x 2 parallel, nfin 2 (16 draws): its W/L equals one sink column's, so a
*   column carries I_u; it is longer rather than narrower so that it runs at the sink's density.
*   Leg: 4 sink columns (4 I_u) into the PMOS diode, 4 columns (4 x 4) = one code-3 source array.
*   Code: column 0 always on; icp0 switches 1 column, icp1 2, icp2 4, each side, by the gate of the
*   column's device at the rail (an NMOS pass from the bias line, an off device tying it to the rail);
*   the other three devices of a column stay biased, so no node of an off column floats (an off PMOS
*   stack with floating inner nodes gives NaN in the operating point at -40 C: doc/failures).
*   Gate switching adds no drop in series with the stacks (compliance 0.20..0.45 V at 0.665 V).
* Headroom: the sink stack needs ~0.15 V for 97% of its current; the source stack the same from vdd.
* The steering switches float their common node to where they conduct (sp ~0.3 V when vctrl = 0.2 V),
* which the stacks have room for.
*
* Dump amplifier: two 5-transistor follower halves with their outputs tied, an NMOS pair (works for
* vctrl above ~0.3 V) and a PMOS pair (works below ~0.4 V at ss_cold), so one of them covers every
* point of 0.20..0.45 V; a half whose pair is cut off gives no output current. Tails from vbn (NMOS,
* l = 40n as the bias block's unit) and from a local PMOS diode fed from vbn: 16 uA each, so that one
* half alone can carry the whole code-3 current that the dump takes while only up or only dn is on
* (a weaker amplifier let the dump node slew, and sp/sn shared that charge into vctrl: doc/failures).
* In lock the dump node sinks or sources only the up/dn current mismatch.
*
* Bulk of NMOS at vss, of PMOS at vdd. Ports: vdd vss up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl.
.subckt akerin_cp vdd vss up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl

* ================= NMOS reference (diode, 8 series x 2 parallel, nfin 2) =================
Nra1      iu_cp  iu_cp  nra1   vss  nmos_lvt l=20n nfin=2   $ I_u/2 a column; W/L of 2 columns of 8 = one sink column of 4
Nra2      nra1   iu_cp  nra2   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nra3      nra2   iu_cp  nra3   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nra4      nra3   iu_cp  nra4   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nra5      nra4   iu_cp  nra5   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nra6      nra5   iu_cp  nra6   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nra7      nra6   iu_cp  nra7   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nra8      nra7   iu_cp  vss    vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nrb1      iu_cp  iu_cp  nrb1   vss  nmos_lvt l=20n nfin=2   $ I_u/2 a column; W/L of 2 columns of 8 = one sink column of 4
Nrb2      nrb1   iu_cp  nrb2   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nrb3      nrb2   iu_cp  nrb3   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nrb4      nrb3   iu_cp  nrb4   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nrb5      nrb4   iu_cp  nrb5   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nrb6      nrb5   iu_cp  nrb6   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nrb7      nrb6   iu_cp  nrb7   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nrb8      nrb7   iu_cp  vss    vss  nmos_lvt l=20n nfin=2   $ unit of the stack

* ================= leg: 4 columns of I_u into the PMOS diode =================
Nl01      vpb    iu_cp  nl01   vss  nmos_lvt l=20n nfin=2   $ leg column = sink column: I_u each, 4 in parallel
Nl02      nl01   iu_cp  nl02   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl03      nl02   iu_cp  nl03   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl04      nl03   iu_cp  vss    vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl11      vpb    iu_cp  nl11   vss  nmos_lvt l=20n nfin=2   $ leg column = sink column: I_u each, 4 in parallel
Nl12      nl11   iu_cp  nl12   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl13      nl12   iu_cp  nl13   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl14      nl13   iu_cp  vss    vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl21      vpb    iu_cp  nl21   vss  nmos_lvt l=20n nfin=2   $ leg column = sink column: I_u each, 4 in parallel
Nl22      nl21   iu_cp  nl22   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl23      nl22   iu_cp  nl23   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl24      nl23   iu_cp  vss    vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl31      vpb    iu_cp  nl31   vss  nmos_lvt l=20n nfin=2   $ leg column = sink column: I_u each, 4 in parallel
Nl32      nl31   iu_cp  nl32   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl33      nl32   iu_cp  nl33   vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nl34      nl33   iu_cp  vss    vss  nmos_lvt l=20n nfin=2   $ unit of the stack

* ================= PMOS diode: 4 columns (4 I_u), gate line vpb =================
Npd01     pd01   vpb    vdd    vdd  pmos_lvt l=20n nfin=3   $ diode column = source column (3 fins): 4 columns carry the leg's 4 I_u
Npd02     pd02   vpb    pd01   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd03     pd03   vpb    pd02   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd04     vpb    vpb    pd03   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd11     pd11   vpb    vdd    vdd  pmos_lvt l=20n nfin=3   $ diode column = source column (3 fins): 4 columns carry the leg's 4 I_u
Npd12     pd12   vpb    pd11   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd13     pd13   vpb    pd12   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd14     vpb    vpb    pd13   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd21     pd21   vpb    vdd    vdd  pmos_lvt l=20n nfin=3   $ diode column = source column (3 fins): 4 columns carry the leg's 4 I_u
Npd22     pd22   vpb    pd21   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd23     pd23   vpb    pd22   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd24     vpb    vpb    pd23   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd31     pd31   vpb    vdd    vdd  pmos_lvt l=20n nfin=3   $ diode column = source column (3 fins): 4 columns carry the leg's 4 I_u
Npd32     pd32   vpb    pd31   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd33     pd33   vpb    pd32   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Npd34     vpb    vpb    pd33   vdd  pmos_lvt l=20n nfin=3   $ unit of the stack

* ================= NMOS sink: 8 columns of I_u into sn (col 0 always; icp0: 1; icp1: 2, 3; icp2: 4..7) =================
Nsk01     sn     iu_cp  ns0_1  vss  nmos_lvt l=20n nfin=2   $ sink column 0: I_u
Nsk02     ns0_1  iu_cp  ns0_2  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk03     ns0_2  iu_cp  ns0_3  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk04     ns0_3  iu_cp  vss    vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk11     sn     iu_cp  ns1_1  vss  nmos_lvt l=20n nfin=2   $ sink column 1: I_u; upper three always biased (no floating node when off)
Nsk12     ns1_1  iu_cp  ns1_2  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk13     ns1_2  iu_cp  ns1_3  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk14     ns1_3  gn0    vss    vss  nmos_lvt l=20n nfin=2   $ sink column 1: bottom device takes the code's gate line
Nsk21     sn     iu_cp  ns2_1  vss  nmos_lvt l=20n nfin=2   $ sink column 2: I_u; upper three always biased (no floating node when off)
Nsk22     ns2_1  iu_cp  ns2_2  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk23     ns2_2  iu_cp  ns2_3  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk24     ns2_3  gn1    vss    vss  nmos_lvt l=20n nfin=2   $ sink column 2: bottom device takes the code's gate line
Nsk31     sn     iu_cp  ns3_1  vss  nmos_lvt l=20n nfin=2   $ sink column 3: I_u; upper three always biased (no floating node when off)
Nsk32     ns3_1  iu_cp  ns3_2  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk33     ns3_2  iu_cp  ns3_3  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk34     ns3_3  gn1    vss    vss  nmos_lvt l=20n nfin=2   $ sink column 3: bottom device takes the code's gate line
Nsk41     sn     iu_cp  ns4_1  vss  nmos_lvt l=20n nfin=2   $ sink column 4: I_u; upper three always biased (no floating node when off)
Nsk42     ns4_1  iu_cp  ns4_2  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk43     ns4_2  iu_cp  ns4_3  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk44     ns4_3  gn2    vss    vss  nmos_lvt l=20n nfin=2   $ sink column 4: bottom device takes the code's gate line
Nsk51     sn     iu_cp  ns5_1  vss  nmos_lvt l=20n nfin=2   $ sink column 5: I_u; upper three always biased (no floating node when off)
Nsk52     ns5_1  iu_cp  ns5_2  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk53     ns5_2  iu_cp  ns5_3  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk54     ns5_3  gn2    vss    vss  nmos_lvt l=20n nfin=2   $ sink column 5: bottom device takes the code's gate line
Nsk61     sn     iu_cp  ns6_1  vss  nmos_lvt l=20n nfin=2   $ sink column 6: I_u; upper three always biased (no floating node when off)
Nsk62     ns6_1  iu_cp  ns6_2  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk63     ns6_2  iu_cp  ns6_3  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk64     ns6_3  gn2    vss    vss  nmos_lvt l=20n nfin=2   $ sink column 6: bottom device takes the code's gate line
Nsk71     sn     iu_cp  ns7_1  vss  nmos_lvt l=20n nfin=2   $ sink column 7: I_u; upper three always biased (no floating node when off)
Nsk72     ns7_1  iu_cp  ns7_2  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk73     ns7_2  iu_cp  ns7_3  vss  nmos_lvt l=20n nfin=2   $ unit of the stack
Nsk74     ns7_3  gn2    vss    vss  nmos_lvt l=20n nfin=2   $ sink column 7: bottom device takes the code's gate line

* ================= PMOS source: 8 columns of I_u out of sp (as the sink) =================
Nsr01     ps0_1  vpb    vdd    vdd  pmos_lvt l=20n nfin=3   $ source column 0: I_u
Nsr02     ps0_2  vpb    ps0_1  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr03     ps0_3  vpb    ps0_2  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr04     sp     vpb    ps0_3  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr11     ps1_1  gp0    vdd    vdd  pmos_lvt l=20n nfin=3   $ source column 1: top device takes the code's gate line; lower three always biased
Nsr12     ps1_2  vpb    ps1_1  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr13     ps1_3  vpb    ps1_2  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr14     sp     vpb    ps1_3  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr21     ps2_1  gp1    vdd    vdd  pmos_lvt l=20n nfin=3   $ source column 2: top device takes the code's gate line; lower three always biased
Nsr22     ps2_2  vpb    ps2_1  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr23     ps2_3  vpb    ps2_2  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr24     sp     vpb    ps2_3  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr31     ps3_1  gp1    vdd    vdd  pmos_lvt l=20n nfin=3   $ source column 3: top device takes the code's gate line; lower three always biased
Nsr32     ps3_2  vpb    ps3_1  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr33     ps3_3  vpb    ps3_2  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr34     sp     vpb    ps3_3  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr41     ps4_1  gp2    vdd    vdd  pmos_lvt l=20n nfin=3   $ source column 4: top device takes the code's gate line; lower three always biased
Nsr42     ps4_2  vpb    ps4_1  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr43     ps4_3  vpb    ps4_2  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr44     sp     vpb    ps4_3  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr51     ps5_1  gp2    vdd    vdd  pmos_lvt l=20n nfin=3   $ source column 5: top device takes the code's gate line; lower three always biased
Nsr52     ps5_2  vpb    ps5_1  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr53     ps5_3  vpb    ps5_2  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr54     sp     vpb    ps5_3  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr61     ps6_1  gp2    vdd    vdd  pmos_lvt l=20n nfin=3   $ source column 6: top device takes the code's gate line; lower three always biased
Nsr62     ps6_2  vpb    ps6_1  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr63     ps6_3  vpb    ps6_2  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr64     sp     vpb    ps6_3  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr71     ps7_1  gp2    vdd    vdd  pmos_lvt l=20n nfin=3   $ source column 7: top device takes the code's gate line; lower three always biased
Nsr72     ps7_2  vpb    ps7_1  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr73     ps7_3  vpb    ps7_2  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack
Nsr74     sp     vpb    ps7_3  vdd  pmos_lvt l=20n nfin=3   $ unit of the stack

* ================= steering switches =================
Nswpu     vctrl  upb    sp     vdd  pmos_lvt l=20n nfin=6   $ source to vctrl while up; 6 fins: its Vsg is only sp (~0.5 V at vctrl 0.45)
Nswpd     dump   up     sp     vdd  pmos_lvt l=20n nfin=6   $ source to dump otherwise; same size: same sp, equal gate load on up/upb
Nswnu     vctrl  dn     sn     vss  nmos_lvt l=20n nfin=4   $ sink from vctrl while dn; 4 fins: < 30 mV drop at 16 uA, vctrl 0.45 V
Nswnd     dump   dnb    sn     vss  nmos_lvt l=20n nfin=4   $ sink from dump otherwise; same size

* ================= current code: gate-line switches =================
Nic0_n    icb0   icp0   vss    vss  nmos_lvt l=20n nfin=1   $ icp0 complement, min size (static)
Nic0_p    icb0   icp0   vdd    vdd  pmos_lvt l=20n nfin=1   $ min size
Nic1_n    icb1   icp1   vss    vss  nmos_lvt l=20n nfin=1   $ min size
Nic1_p    icb1   icp1   vdd    vdd  pmos_lvt l=20n nfin=1   $ min size
Nic2_n    icb2   icp2   vss    vss  nmos_lvt l=20n nfin=1   $ min size
Nic2_p    icb2   icp2   vdd    vdd  pmos_lvt l=20n nfin=1   $ min size
Ngn0      iu_cp  icp0   gn0    vss  nmos_lvt l=20n nfin=1   $ passes the NMOS bias (~0.4 V) to 1 column; DC only
Ngn0o     gn0    icb0   vss    vss  nmos_lvt l=20n nfin=1   $ holds the column off
Ngn1      iu_cp  icp1   gn1    vss  nmos_lvt l=20n nfin=1   $ 2 columns
Ngn1o     gn1    icb1   vss    vss  nmos_lvt l=20n nfin=1   $ off
Ngn2      iu_cp  icp2   gn2    vss  nmos_lvt l=20n nfin=1   $ 4 columns
Ngn2o     gn2    icb2   vss    vss  nmos_lvt l=20n nfin=1   $ off
Ngp0      vpb    icp0   gp0    vss  nmos_lvt l=20n nfin=1   $ passes the PMOS bias (~0.3 V): an NMOS conducts it well
Ngp0o     gp0    icp0   vdd    vdd  pmos_lvt l=20n nfin=1   $ holds the column off (gate line at vdd)
Ngp1      vpb    icp1   gp1    vss  nmos_lvt l=20n nfin=1   $ 2 columns
Ngp1o     gp1    icp1   vdd    vdd  pmos_lvt l=20n nfin=1   $ off
Ngp2      vpb    icp2   gp2    vss  nmos_lvt l=20n nfin=1   $ 4 columns
Ngp2o     gp2    icp2   vdd    vdd  pmos_lvt l=20n nfin=1   $ off

* ================= dump amplifier (unity-gain follower: in vctrl, out dump) =================
* NMOS half
Namnt     tn     vbn    vss    vss  nmos_lvt l=40n nfin=16  $ tail ~16 uA: 16 units of vbn (the bias block's unit: 1 uA a fin at l = 40n)
Namn1     an1    vctrl  tn     vss  nmos_lvt l=20n nfin=12  $ pair: wide, ~0.7 uA a fin, low Vgs for input range
Namn2     dump   dump   tn     vss  nmos_lvt l=20n nfin=12  $ pair, feedback side
Naml1     an1    an1    vdd    vdd  pmos_lvt l=20n nfin=6   $ mirror load, diode
Naml2     dump   an1    vdd    vdd  pmos_lvt l=20n nfin=6   $ mirror load, output
* PMOS half
Nambn     vbpl   vbn    vss    vss  nmos_lvt l=40n nfin=4   $ local PMOS bias: 4 units of vbn (~4 uA) into a diode; l as vbn's unit
Nambp     vbpl   vbpl   vdd    vdd  pmos_lvt l=20n nfin=2   $ local PMOS bias diode, 2 fins
Nampt     tp     vbpl   vdd    vdd  pmos_lvt l=20n nfin=8   $ tail ~16 uA: 4x the local diode
Namp1     ap1    vctrl  tp     vdd  pmos_lvt l=20n nfin=12  $ pair: wide, ~0.7 uA a fin, low Vsg for input range
Namp2     dump   dump   tp     vdd  pmos_lvt l=20n nfin=12  $ pair, feedback side
Naml3     ap1    ap1    vss    vss  nmos_lvt l=20n nfin=6   $ mirror load, diode
Naml4     dump   ap1    vss    vss  nmos_lvt l=20n nfin=6   $ mirror load, output

* ================= wire load on every net =================
Cw1       iu_cp  vss {cwire}
Cw2       vpb    vss {cwire}
Cw3       sp     vss {cwire}
Cw4       sn     vss {cwire}
Cw5       dump   vss {cwire}
Cw6       vctrl  vss {cwire}
Cw7       icb0   vss {cwire}
Cw8       icb1   vss {cwire}
Cw9       icb2   vss {cwire}
Cw10      gn0    vss {cwire}
Cw11      gn1    vss {cwire}
Cw12      gn2    vss {cwire}
Cw13      gp0    vss {cwire}
Cw14      gp1    vss {cwire}
Cw15      gp2    vss {cwire}
Cw16      tn     vss {cwire}
Cw17      an1    vss {cwire}
Cw18      vbpl   vss {cwire}
Cw19      tp     vss {cwire}
Cw20      ap1    vss {cwire}
* stack-internal nodes
Cs1   nra1   vss {cwire}
Cs2   nra2   vss {cwire}
Cs3   nra3   vss {cwire}
Cs4   nra4   vss {cwire}
Cs5   nra5   vss {cwire}
Cs6   nra6   vss {cwire}
Cs7   nra7   vss {cwire}
Cs8   nrb1   vss {cwire}
Cs9   nrb2   vss {cwire}
Cs10  nrb3   vss {cwire}
Cs11  nrb4   vss {cwire}
Cs12  nrb5   vss {cwire}
Cs13  nrb6   vss {cwire}
Cs14  nrb7   vss {cwire}
Cs15  nl01   vss {cwire}
Cs16  nl02   vss {cwire}
Cs17  nl03   vss {cwire}
Cs18  nl11   vss {cwire}
Cs19  nl12   vss {cwire}
Cs20  nl13   vss {cwire}
Cs21  nl21   vss {cwire}
Cs22  nl22   vss {cwire}
Cs23  nl23   vss {cwire}
Cs24  nl31   vss {cwire}
Cs25  nl32   vss {cwire}
Cs26  nl33   vss {cwire}
Cs27  pd01   vss {cwire}
Cs28  pd02   vss {cwire}
Cs29  pd03   vss {cwire}
Cs30  pd11   vss {cwire}
Cs31  pd12   vss {cwire}
Cs32  pd13   vss {cwire}
Cs33  pd21   vss {cwire}
Cs34  pd22   vss {cwire}
Cs35  pd23   vss {cwire}
Cs36  pd31   vss {cwire}
Cs37  pd32   vss {cwire}
Cs38  pd33   vss {cwire}
Cs39  ns0_1  vss {cwire}
Cs40  ns0_2  vss {cwire}
Cs41  ns0_3  vss {cwire}
Cs42  ns1_1  vss {cwire}
Cs43  ns1_2  vss {cwire}
Cs44  ns1_3  vss {cwire}
Cs45  ns2_1  vss {cwire}
Cs46  ns2_2  vss {cwire}
Cs47  ns2_3  vss {cwire}
Cs48  ns3_1  vss {cwire}
Cs49  ns3_2  vss {cwire}
Cs50  ns3_3  vss {cwire}
Cs51  ns4_1  vss {cwire}
Cs52  ns4_2  vss {cwire}
Cs53  ns4_3  vss {cwire}
Cs54  ns5_1  vss {cwire}
Cs55  ns5_2  vss {cwire}
Cs56  ns5_3  vss {cwire}
Cs57  ns6_1  vss {cwire}
Cs58  ns6_2  vss {cwire}
Cs59  ns6_3  vss {cwire}
Cs60  ns7_1  vss {cwire}
Cs61  ns7_2  vss {cwire}
Cs62  ns7_3  vss {cwire}
Cs63  ps0_1  vss {cwire}
Cs64  ps0_2  vss {cwire}
Cs65  ps0_3  vss {cwire}
Cs66  ps1_1  vss {cwire}
Cs67  ps1_2  vss {cwire}
Cs68  ps1_3  vss {cwire}
Cs69  ps2_1  vss {cwire}
Cs70  ps2_2  vss {cwire}
Cs71  ps2_3  vss {cwire}
Cs72  ps3_1  vss {cwire}
Cs73  ps3_2  vss {cwire}
Cs74  ps3_3  vss {cwire}
Cs75  ps4_1  vss {cwire}
Cs76  ps4_2  vss {cwire}
Cs77  ps4_3  vss {cwire}
Cs78  ps5_1  vss {cwire}
Cs79  ps5_2  vss {cwire}
Cs80  ps5_3  vss {cwire}
Cs81  ps6_1  vss {cwire}
Cs82  ps6_2  vss {cwire}
Cs83  ps6_3  vss {cwire}
Cs84  ps7_1  vss {cwire}
Cs85  ps7_2  vss {cwire}
Cs86  ps7_3  vss {cwire}
.ends akerin_cp
