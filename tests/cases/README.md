# Test cases

These are the small hand-written inputs of the unit tests. Each group holds one case with known values,
which the code under test must read to the expected answer, and cases garbled in the one way their
names say, which it must refuse. A check that reads a garbled case as a pass, a zero or an empty answer
fails its test.

| files | read by | what it checks |
|---|---|---|
| `table_*.txt` | tests/test_spice.py | `akerin.spice.read_table` on ngspice `wrdata` tables with `wr_singlescale` and `wr_vecnames` set (a header of vector names, then one row a time point). `table_ok.txt` holds known values. The empty, header-only, headerless, ragged, text, NaN and infinite tables must be refused |
| `noise_*.rawtxt` | tests/test_noise.py | `akerin.noise.read_raw` on ngspice ASCII raw files. `noise_ok.rawtxt` is a two-point noise plot with known densities. `noise_truncated.rawtxt` stops short of its values and `noise_text.rawtxt` holds a word where a number should be, and both must be refused |
| `log_*.txt` | tests/test_spice.py | the runner's log check on excerpts of ngspice logs. `log_singular_matrix.txt` must fail unless the run allows that warning. `log_cosim_behind_equal.txt`, d_cosim's late-time report with two equal times, must pass, and the late, ahead, cut and garbled reports must fail |
| `abort_exit0.sp` | tests/test_spice.py | a deck whose transient aborts part way while ngspice exits 0. The run must fail, and a table left in the same folder by an earlier run must not be handed over |
| `logic_sw_*.log` | tests/test_logic_bench.py | `parse_driver_log` of the logic bench on logs of the C++ driver's scenarios. `logic_sw_pass.log` meets every check and `logic_sw_miss.log` misses one. `logic_sw_unfinished.log` stops before its verdict line and `logic_sw_mismatch.log` holds a verdict that contradicts its check lines, and both must be refused |
| `rtl_*.log` | tests/test_rtl_bench.py | the rtl bench's reading of the Icarus testbenches' logs. `rtl_ctrl_pass.log`, `rtl_ctrl_fail.log` and `rtl_reset_pass.log` hold known counts of passed and failed checks. The unfinished log, the log whose summary disagrees with its check lines, the reset log with no unknowns line and the reset log that reports unknowns beside a pass must be refused |
| `bench_times_*` | tests/test_bench_times.py | the wall-time and core-time report. `bench_times_run.txt` lays out a signoff run folder (each log, with the times its command line and its last line were written) and `bench_times_report.json` is its report, from which the test checks the wall times and core-minutes. The other reports are cut short, lack the spec check or a check's wall time, or list a fault with no rerun, and must fail |
| `detector_charge.tsv` | tests/test_detector_bench.py | one detector cycle's table as the deck writes it, with one 40 ps, 1.6 µA pulse into vctrl inside the window (64 aC) and I_u at 4 µA at t = 0. The window's charge and the start's I_u must read to those values, and copies with a garbled value, a missing column or no file must be refused |
| `vco_tuning_slowest.txt` | tests/test_vcochar.py | the ring table's windows against the tuning tables of the slowest cases, each after its `case NAME: COMMAND` line. Every window must hold three ring edges at any phase, and the bounds taken from the five corners alone must leave exactly the known upper-band windows too short with ff devices and R and C x1.2. A file with no case, a ragged table and a word among the numbers must be refused |
| `wireload/` | tests/test_reports.py | the wire-load report on two run sets of the `vco` bench in the runner's layout, `s015` at 0.15 fF and `s03` at 0.3 fF, each at tt and ss_hot |
| `crossings/` | tests/test_reports.py | the crossings report on one `hold` run at ss_cold with vdd = 0.735 V, whose hold_settle misses at 12.5 mV and whose hold_settle_vdd is met |

Each run set holds, for every bench and corner, a folder BENCH-CORNER/ with the runner's stamp run.txt,
signoff's output sim.out, and spec/BENCH/WHERE/ with command.log and header.spice. In `wireload/` the
worst corner of vco_low and vco_high is ss_hot at one load and tt at the other, so a worst taken from
one end of the list fails, and vco_low misses at 0.3 fF. The report tests check the rows and margins,
then garble, remove or restamp a copy and expect the report to be refused.
