# Ring table's power-up: trap stalled in the supply ramp with R and C at x0.8 and x1.2

**Run:** `signoff sim signoff/akerin.toml vco --corner ss_cold --at rspread=0.8 --at cspread=0.8`, and
the same bench at ff_hot and ff_cold with `--at rspread=1.2 --at cspread=1.2` (schematic), the block's
shortest bench at the crossings of the corners' ranges.

**What happened:** the power-up run (vcochar_powerup) stopped on "Timestep too small ... trouble with
node en" in the 2 ns supply ramp, at 1.075 ns at ss_cold, 1.475 ns at ff_hot and 0.918 ns at ff_cold.
ngspice exit 1, so the vco bench gave no figure there. The loop bench starts with the same run and
stopped there too, and the model bench shares it. The five corners had run with the same deck.

**Cause:** trap's charge tolerance, as in the hold bench's power-up and the pump bench's VCO power-up.
A node of the bias block holds about 1e-16 C, so with the default chgtol (1e-14 C) the truncation-error
test never shortens the step through a fast edge of the start-up. On copies of the failing decks,
`chgtol=1e-16` alone ran at ss_cold and ff_cold but still stalled at 1.475 ns at ff_hot. With
`reltol=1e-4` beside it, the options that the pump bench's VCO power-up already uses, all three ran.

**Fix:** `.options method=trap interp reltol=1e-4 chgtol=1e-16` in benches/vco_powerup.sp. The table
run keeps the default tolerances. The power-up took about 7 s before and after, at tt and at the three
cases.

| vco bench | before | after |
|---|---|---|
| ss_cold, R and C x0.8 | stopped at 1.075 ns | vco_low 2.299 GHz, vco_high 9.823 GHz, band_overlap 22.60% |
| ff_hot, R and C x1.2 | stopped at 1.475 ns | vco_low 1.284 GHz, vco_high 6.376 GHz, band_overlap 24.49% |
| ff_cold, R and C x1.2 | stopped at 0.918 ns | vco_low 1.204 GHz, vco_high 6.632 GHz, band_overlap 29.94% |
| tt, 52 figures | as before | largest change 8.7e-6 relative (step_pct 11.5409 to 11.5410) |

At tt, I0 and vmid at the end of the power-up agree within 1e-7 relative, and the largest node change is
1.3 mV on a floating node of the parked prescaler.
