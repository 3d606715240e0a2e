# Changelog

Versions follow `VERSION`; `make release` tags `v<VERSION>` only when
`SHORTFALLS.md` is empty and `make test` passed on the commit.

## Unreleased (0.1.0)

- 25 cells: inv 1/2/4/8/16, buf 1/2/4/8/16, clkbuf 2/4/8/16, clkinv 4/8, and the
  up-converters lsdcvs, lspass, lskeep in drives 1/2/4, each row cell with a
  1.26 V twin `<cell>_1v26`.
- Views: LEF, Verilog, Liberty at the kit-named corners of `char/corners.tcl`
  (tt_025C_1v80, ss_100C_1v60, tt_025C_1v26 built by `make`; tt_100C_1v80,
  ss_n40C_1v60, ff_n40C_1v95, ff_100C_1v95, ss_100C_1v13, ss_n40C_1v13,
  ff_n40C_1v39 by `make corners`; ss_100C_1v80 replaced by ss_100C_1v60),
  datasheets; the routed two-domain block.
- Function after extraction of every cell at every corner, sf/fs, and the
  converters' VDDL -10 % / VDDH +10 % cross cases (`make sim`).
- Not released: `lspass_*`, `lskeep_*` (they do not switch at ss -40 C nor
  from VDDL 1.13 V); `lib/trimsizer.dont_use`, `dont_use : true`.
- The list of figures not yet met (`SHORTFALLS.md`, `reports/goals.tcl`), the
  release gate (`make release`).
