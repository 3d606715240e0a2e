# Sizing of trimsizer__clkbuf_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_4
    params       {wn1 0.42 wp1 1.105 nf1 1 wn2 2.26 wp2 4.36 nf2 4}
    seed         {wn1 0.55 wp1 1.1 nf1 1 wn2 2.2 wp2 4.4 nf2 4}
    bound_sites  7
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 2.620
    loop {
        weights     {d_worst 0.35 d_mean 0.25 skew 0.25 energy 0.10 area 0.05}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        cin_rule    {row: max(sky130hs peer's pin A capacitance at tt_025C_1v80, seed's); ls: none}
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
    }
    seed_eval {
        sites       7
        cost        0.796449
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.18579 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 89.29 tpd_fall_ps 108.91 tr_rise_ps 29.12 tr_fall_ps 25.88 e_total_fJ 67.687 cin_fF 2.596}
            10fF {tpd_rise_ps 98.99 tpd_fall_ps 117.93 tr_rise_ps 39.30 tr_fall_ps 33.05 e_total_fJ 84.411 cin_fF 2.596}
            60fF {tpd_rise_ps 175.54 tpd_fall_ps 177.60 tr_rise_ps 143.60 tr_fall_ps 94.42 e_total_fJ 249.112 cin_fF 2.596}
        }
    }
    result_eval {
        sites       7
        cost        0.766946
        terms       {d_worst 0.98552 d_mean 1.06627 energy 1.00047 skew 0.02160 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 104.31 tpd_fall_ps 107.35 tr_rise_ps 32.42 tr_fall_ps 25.57 e_total_fJ 67.787 cin_fF 2.417}
            10fF {tpd_rise_ps 114.77 tpd_fall_ps 116.21 tr_rise_ps 42.79 tr_fall_ps 32.58 e_total_fJ 84.381 cin_fF 2.417}
            60fF {tpd_rise_ps 193.97 tpd_fall_ps 174.70 tr_rise_ps 146.58 tr_fall_ps 92.57 e_total_fJ 248.842 cin_fF 2.417}
        }
    }
    steps        {candidates 109 painted 47 cached 10 refused 53 failed 0 accepted 10}
    wall_s       52.0
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
