Akerin block fit: the filter's admittance at vctrl, hold gate off
* case.inc holds the corner header, the cell netlist and vmid
.include case.inc

* hold gate off, each control through 1 kOhm
Vhold hold_s 0 0
Rhold hold_s hold 1k
Vholdb holdb_s 0 {vdd}
Rholdb holdb_s holdb 1k

* supply, vmid and the AC drive on vctrl
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}
Vac vh 0 dc {vmid} ac 1
xlpf vdd 0 vh vmid hold holdb akerin_lpf

.ac dec 10 1k 10g
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let yr = -real(i(Vac))
let yi = -imag(i(Vac))
wrdata ac.txt yr yi
.endc
.end
