# flow: the final report hook stopped the finish step three times

Run: `make flow` (flow/run.sh), step finish, flow/final_report.tcl as POST_FINAL_REPORT_TCL, OpenROAD
26Q2 in OpenROAD-flow-scripts.

What failed, in turn:
1. `can't read "::akerin_out": no such variable`. The flow sources a hook from inside a procedure
   (source_step_tcl), so the channel opened at the hook's top level was a local of that procedure and
   the helper procedure that wrote the section titles could not see it.
2. `STA-0564 report_units positional arguments not supported`: report_units takes no `>>` redirection,
   unlike report_power and the report_check commands.
3. `invalid command name "sta::find_corner"`. This OpenSTA names its corners scenes, and the
   corner-by-corner slack calls of older versions are gone.

Fix (flow/final_report.tcl): the channel is the global `::akerin_out`; the time unit is written as
`time 1ps` from `sta::unit_scale_abbreviation time` and `sta::unit_suffix time`; each corner's worst
slack comes from `worst_slack -max|-min -corner NAME`, which this OpenSTA still accepts. Each attempt was
rerun as the finish step alone, about 20 s.
