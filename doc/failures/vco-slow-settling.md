# VCO bench: the V-to-I slewed on the band-to-band vctrl step

Run: `signoff sim dev/bias-vco.toml vco --corner tt`, 2026-12-21 20:14 (6 min 50 s run), schematic.

Seen: at the first level of each band (vctrl stepping from 0.50 V back to 0.15 V) the ring's period was
still moving 1% two nanoseconds after the step (band 7: 114 -> 193 ps over 12 periods), while the 60 mV
steps inside a band settled to 0.1% in about 0.6 ns.

Cause: a 0.35 V step makes the V-to-I amplifier slew: its ~8 uA of tail current charges the 100 fF
compensation capacitor on the Mvi gate at 80 mV/ns.

Fix: the compensation capacitor is 50 fF (loop still over-damped: no overshoot in the period sequence),
and the sweep runs the levels up in even bands and down in odd ones, so a band step never comes with a
vctrl step. Each level is now settled for 0.7 ns and the run is 128 ns instead of 200 ns (3 min 43 s).
A first attempt at 1 ns measurement windows left a single rising edge at band 0, 0.15 V (616 ps
period); the windows are now set by band (2.0 / 1.4 / 1.0 ns).
