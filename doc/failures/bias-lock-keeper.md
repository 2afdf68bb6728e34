# Bias: in lock the kept vmid sits above 0.465 vdd at ff_hot

**Run:** DC sweep of vctrl from 0.20 to 0.45 V, lock mode (en = 1, hold = 0), ff_hot, bias block and
filter alone, the mirror outputs into NMOS diodes (`signoff sim dev/hold-leak.toml leak
--corner ff_hot`).

**What happened:** with the vmid buffer left on in lock and a 4 uA keeper in place of the 80 uA sink,
vmid stood at 0.427 V against 0.342 V (0.465 vdd); an 8-fin keeper gave 0.401 V and a 16-fin one 0.378 V.
With the final buffer (8 + 8 pair units, degenerated loads) and the 4 uA keeper it stands at 0.441 V.

**Cause:** the output device Npo is 16 fins of LVT sized for 0.3 mA in hold. At ff_hot it carries several
microamperes in weak inversion even with its gate at the top of A2's output swing (about 0.14 V below
vdd), more than the keeper sinks.

**Why it stands:** vmid in lock only has to stay between 0.2 V and 0.2 V below vdd, so that both
hold-gate devices are reverse-biased by at least 0.2 V whatever vctrl is inside 0.20 to 0.45 V; 0.441 V
does that. The hold gate's leakage into vctrl measured at most 0.24 nA over that range with the 16-fin
gate (0.31 nA with the first cut's 8-fin gate and floating vmid, which settled at 0.534 V in the same
deck). When hold rises again the 80 uA sink is switched back in before the first count. A smaller Npo
would lose the 60 uA of source drive that hold needs.
