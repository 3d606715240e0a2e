# Sizing of trimsizer__clkbuf_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_4
    params       {wn1 0.45 wp1 1.105 nf1 1 wn2 2.62 wp2 4.34 nf2 4 st1 0 st2 0}
    seed         {wn1 0.55 wp1 1.1 nf1 1 wn2 2.2 wp2 4.4 nf2 4 st1 0 st2 0}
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
        cost        0.765993
        terms       {d_worst 0.97873 d_mean 1.06339 energy 1.04460 skew 0.01252 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 104.58 tpd_fall_ps 107.00 tr_rise_ps 32.97 tr_fall_ps 24.77 e_total_fJ 71.200 cin_fF 2.461}
            10fF {tpd_rise_ps 114.84 tpd_fall_ps 115.02 tr_rise_ps 43.35 tr_fall_ps 30.84 e_total_fJ 87.681 cin_fF 2.461}
            60fF {tpd_rise_ps 193.96 tpd_fall_ps 166.97 tr_rise_ps 147.78 tr_fall_ps 80.22 e_total_fJ 252.104 cin_fF 2.461}
        }
    }
    steps        {candidates 130 painted 62 cached 18 refused 51 failed 0 accepted 11}
    wall_s       107.2
}
