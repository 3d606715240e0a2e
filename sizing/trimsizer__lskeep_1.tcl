# Sizing of trimsizer__lskeep_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lskeep_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lskeep_1
    params       {wpass 1.95 nfpass 3 w3 0.915 wk4 1.045 lk4 0.15 wn1 2.5 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 0.635 wp2 0.9 nf2 1}
    seed         {wpass 1.5 nfpass 3 w3 0.42 wk4 0.42 lk4 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 0.64 wp2 1 nf2 1}
    bound_sites  13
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
        sites       13
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.51410 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1583.38 tpd_fall_ps 209.42 tr_rise_ps 88.85 tr_fall_ps 48.06 e_total_fJ 94.769 cin_fF 9.706}
            10fF {tpd_rise_ps 1614.49 tpd_fall_ps 232.75 tr_rise_ps 120.09 tr_fall_ps 68.03 e_total_fJ 110.535 cin_fF 9.706}
            15fF {tpd_rise_ps 1643.36 tpd_fall_ps 252.58 tr_rise_ps 157.82 tr_fall_ps 86.83 e_total_fJ 126.387 cin_fF 9.706}
        }
    }
    result_eval {
        sites       13
        cost        0.799842
        terms       {d_worst 0.73467 d_mean 0.77126 energy 0.99414 skew 1.03919 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1158.24 tpd_fall_ps 216.86 tr_rise_ps 73.76 tr_fall_ps 49.85 e_total_fJ 94.045 cin_fF 13.039}
            10fF {tpd_rise_ps 1191.16 tpd_fall_ps 241.18 tr_rise_ps 119.83 tr_fall_ps 70.29 e_total_fJ 110.056 cin_fF 13.039}
            15fF {tpd_rise_ps 1224.34 tpd_fall_ps 261.70 tr_rise_ps 169.87 tr_fall_ps 89.31 e_total_fJ 126.111 cin_fF 13.039}
        }
    }
    steps        {candidates 212 painted 105 cached 27 refused 81 failed 4 accepted 20}
    wall_s       609.4
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
