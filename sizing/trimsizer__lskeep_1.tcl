# Sizing of trimsizer__lskeep_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lskeep_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.62629 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 2065.38 tpd_fall_ps 203.45 tr_rise_ps 94.06 tr_fall_ps 43.93 e_total_fJ 112.698 cin_fF 10.223}
            10fF {tpd_rise_ps 2097.13 tpd_fall_ps 225.52 tr_rise_ps 117.70 tr_fall_ps 62.21 e_total_fJ 128.378 cin_fF 10.223}
            15fF {tpd_rise_ps 2123.31 tpd_fall_ps 244.13 tr_rise_ps 147.59 tr_fall_ps 79.28 e_total_fJ 144.164 cin_fF 10.223}
        }
    }
    result_eval {
        sites       13
        cost        0.749449
        terms       {d_worst 0.68126 d_mean 0.71398 energy 0.94159 skew 1.04248 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1403.33 tpd_fall_ps 209.76 tr_rise_ps 67.60 tr_fall_ps 45.59 e_total_fJ 105.507 cin_fF 13.498}
            10fF {tpd_rise_ps 1432.41 tpd_fall_ps 232.72 tr_rise_ps 105.18 tr_fall_ps 64.30 e_total_fJ 121.489 cin_fF 13.498}
            15fF {tpd_rise_ps 1461.71 tpd_fall_ps 251.95 tr_rise_ps 148.15 tr_fall_ps 81.59 e_total_fJ 137.525 cin_fF 13.498}
        }
    }
    steps        {candidates 212 painted 105 cached 27 refused 81 failed 4 accepted 20}
    wall_s       609.4
}
