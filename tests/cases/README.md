# Test cases

Small hand-written tables in the layout of ngspice's `wrdata` with `wr_singlescale` and
`wr_vecnames` set (a header of vector names, then one row of numbers per time point), read by
tests/test_spice.py. `table_ok.txt` holds known values; each other file is garbled in the one way
its name says, and `akerin.spice.read_table` must refuse it.

`noise_ok.rawtxt` is an ngspice ASCII raw file of a two-point noise plot with known densities, read by
tests/test_noise.py; `noise_truncated.rawtxt` stops short of its values and `noise_text.rawtxt` holds a word
where a number should be, and `akerin.noise.read_raw` must refuse both.

`logic_sw_pass.log` and `logic_sw_miss.log` are logs of the C++ driver's scenarios as the logic bench
reads them (tests/test_logic_bench.py), one with every check met and one with a missed check.
`logic_sw_unfinished.log` stops before its verdict line and `logic_sw_mismatch.log` holds a verdict that
contradicts its check lines, and `benches/logic.parse_driver_log` must refuse both.

`log_*.txt` are excerpts of ngspice logs for the runner's log check (tests/test_spice.py):
`log_singular_matrix.txt` must fail unless the run allows that warning, `log_cosim_behind_equal.txt`
(d_cosim's late-time report with two equal times) must pass, and the late, ahead, cut and garbled ones
must fail. `abort_exit0.sp` is a deck whose transient aborts part way while ngspice exits 0.

`bench_times_run.txt` lays out a signoff run folder (each log, with the times its command line and its
last line were written) and `bench_times_report.json` is its report; tests/test_bench_times.py builds
the folder and checks the wall times and core-minutes. The other `bench_times_report_*.json` are cut
short, lack the spec check or a check's wall time, or list a fault with no rerun, and must fail.

`wireload/` holds two hand-written run sets of the VCO bench in the runner's layout (BENCH-CORNER/ with
the runner's stamp run.txt, signoff's output sim.out, and spec/BENCH/WHERE/ with command.log and
header.spice), `s015` at 0.15 fF and `s03` at 0.3 fF, at tt and ss_hot. The worst corner of vco_low and
vco_high is ss_hot at one load and tt at the other, so a worst taken from one end of the list fails, and
vco_low misses at 0.3 fF. tests/test_reports.py checks their rows and margins, then garbles, removes or restamps a copy
and expects the report to be refused. `crossings/` holds one hold run at ss_cold with vdd = 0.735 V
whose hold_settle misses.
