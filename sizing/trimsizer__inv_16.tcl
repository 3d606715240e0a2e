# Sizing of trimsizer__inv_16: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_16) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_16
    params       {wn1 10 wp1 17.68 nf1 16}
    seed         {wn1 10.24 wp1 16 nf1 16}
    bound_sites  17
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 43.900
    loop {
        weights     {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        cin_rule    {row: max(sky130hs peer's pin A capacitance at tt_025C_1v80, seed's); ls: none}
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
    }
    seed_eval {
        sites       16
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.29823 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 55.36 tpd_fall_ps 41.07 tr_rise_ps 25.67 tr_fall_ps 17.88 e_total_fJ 99.302 cin_fF 40.075}
            10fF {tpd_rise_ps 59.00 tpd_fall_ps 43.61 tr_rise_ps 29.38 tr_fall_ps 19.28 e_total_fJ 114.380 cin_fF 40.075}
            240fF {tpd_rise_ps 173.68 tpd_fall_ps 109.31 tr_rise_ps 194.66 tr_fall_ps 100.89 e_total_fJ 862.071 cin_fF 40.075}
        }
    }
    result_eval {
        sites       16
        cost        0.996866
        terms       {d_worst 0.97994 d_mean 1.01136 energy 1.01597 skew 0.22941 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 54.30 tpd_fall_ps 43.30 tr_rise_ps 24.84 tr_fall_ps 18.40 e_total_fJ 101.100 cin_fF 41.352}
            10fF {tpd_rise_ps 57.77 tpd_fall_ps 45.93 tr_rise_ps 28.23 tr_fall_ps 19.99 e_total_fJ 115.994 cin_fF 41.352}
            240fF {tpd_rise_ps 164.91 tpd_fall_ps 116.13 tr_rise_ps 179.30 tr_fall_ps 110.13 e_total_fJ 865.204 cin_fF 41.352}
        }
    }
    steps        {candidates 155 painted 84 cached 48 refused 24 failed 0 accepted 5}
    wall_s       229.5
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
