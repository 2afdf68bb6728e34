# Model bench: the event deck's 40 ps d_cosim delay exceeded t_div at ff_cold

**Run:** `signoff sim signoff/akerin.toml model --corner ff_cold`, with the cold starts in the event deck
at the logic bench's settings (36 ps maximum step, 40 ps d_cosim delay), model on schematic block fits.

**Seen:** the bench stopped after its block fits with "t_div = 3.96222e-11 s must exceed the d_cosim
delay 4e-11 s", and no figure was printed.

**Cause:** fb reaches the detector through the d_cosim delay and then a buffer of t_div less that
delay. The divider's fitted t_div is 39.6 ps at ff_cold, against 50.3 ps at tt and 66.0 ps at ss_hot.
The logic bench runs at tt only, so its 40 ps delay had never met a faster divider.

**Fix:** a first attempt took a 27 ps maximum step and a 30 ps delay. It ran at tt within 0.008 of every
margin but moved two lock times at ss_hot by a lock window (model-cold-cosim-delay-lock-window.md). The
cold starts now keep the logic's own 10 ps delay with a 9 ps maximum step (6b6295b). At ff_cold the
bench then ran through, with every figure within 0.008 of its margin of main's (b99a9ef).

| run at ff_cold | result |
|---|---|
| event deck, 36 ps step, 40 ps delay | stopped, exit 1, 75.9 CPU-s |
| event deck, 9 ps step, 10 ps delay (6b6295b) | lock_time_us 2.378 to 2.686, vctrl_lock_v 0.3162 to 0.3704, as main's within 3.2 ns and 0.012 mV |
