# Changelog

Versions follow `VERSION`; `make release` tags `v<VERSION>` only when
`SHORTFALLS.md` is empty and `make test` passed on the commit.

## Unreleased (0.1.0)

- 25 cells: inv 1/2/4/8/16, buf 1/2/4/8/16, clkbuf 2/4/8/16, clkinv 4/8, and the
  up-converters lsdcvs, lspass, lskeep in drives 1/2/4, each row cell with a
  1.26 V twin `<cell>_1v26`.
- Views: LEF, Verilog, Liberty (tt_025C_1v80, ss_100C_1v80, tt_025C_1v26),
  datasheets; the routed two-domain block.
- The list of figures not yet met (`SHORTFALLS.md`, `reports/goals.tcl`), the
  release gate (`make release`).
