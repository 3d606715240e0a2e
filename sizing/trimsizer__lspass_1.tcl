# Sizing of trimsizer__lspass_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lspass_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lspass_1
    params       {wpass 1.95 nfpass 3 wk 0.825 lk 0.15 wn1 2.58 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 0.64 wp2 0.95 nf2 1}
    seed         {wpass 1.5 nfpass 3 wk 0.42 lk 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 0.64 wp2 1 nf2 1}
    bound_sites  11
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF none
    loop {
        weights     {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        cin_rule    {row: max(sky130hs peer's pin A capacitance at tt_025C_1v80, seed's); ls: none}
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
        period      10e-9
        guard_corners ss
    }
    seed_eval {
        sites       11
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.48880 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1494.74 tpd_fall_ps 209.64 tr_rise_ps 75.34 tr_fall_ps 47.38 e_total_fJ 95.206 cin_fF 10.367}
            10fF {tpd_rise_ps 1523.64 tpd_fall_ps 232.64 tr_rise_ps 110.97 tr_fall_ps 67.12 e_total_fJ 111.041 cin_fF 10.367}
            15fF {tpd_rise_ps 1552.55 tpd_fall_ps 252.21 tr_rise_ps 152.98 tr_fall_ps 85.81 e_total_fJ 126.947 cin_fF 10.367}
        }
    }
    result_eval {
        sites       11
        cost        0.802194
        terms       {d_worst 0.72599 d_mean 0.76829 energy 1.05500 skew 0.99625 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1079.88 tpd_fall_ps 221.73 tr_rise_ps 68.31 tr_fall_ps 49.53 e_total_fJ 100.780 cin_fF 14.650}
            10fF {tpd_rise_ps 1111.42 tpd_fall_ps 245.74 tr_rise_ps 114.12 tr_fall_ps 69.58 e_total_fJ 116.810 cin_fF 14.650}
            15fF {tpd_rise_ps 1143.17 tpd_fall_ps 266.01 tr_rise_ps 162.39 tr_fall_ps 88.33 e_total_fJ 132.883 cin_fF 14.650}
        }
    }
    steps        {candidates 192 painted 87 cached 33 refused 73 failed 2 accepted 16}
    wall_s       519.0
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
