# rtl: a comment beginning with "Verilator" broke the build

Run: `make build` after the comment edit of 2026-12-23.

What failed: a comment in rtl/akerin_cal_cosim.sv that began with the word "Verilator" stopped the
Verilator build of the band search's d_cosim library, so `make build` failed.

Cause: Verilator takes any comment whose first word is "verilator", in any case, as a metacomment
(a pragma such as `lint_off`), and an unknown one is an error. A comment of that form in a three-line
module gives, with Verilator 5.046 and `verilator --lint-only -Wall`:

    %Error-BADVLTPRAGMA: a.sv:2:3: Unknown verilator comment: '/*verilator reorders a module's ports, so one vector each way.*/'

Fix: the comment was reworded so that it no longer begins with that word ("One input and one output
vector, because Verilator reorders a module's ports."). The fixed tree builds with `make build`, and
`make rtl-lint` of the reworded file passes with no warning. A comment in the logic must never begin
with the word Verilator unless it is meant as a pragma.
