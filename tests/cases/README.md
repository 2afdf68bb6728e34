# Test cases

Small hand-written tables in the layout of ngspice's `wrdata` with `wr_singlescale` and
`wr_vecnames` set (a header of vector names, then one row of numbers per time point), read by
tests/test_spice.py. `table_ok.txt` holds known values; each other file is garbled in the one way
its name says, and `akerin.spice.read_table` must refuse it.
