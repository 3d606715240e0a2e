# Sizing of trimsizer__lskeep_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lskeep_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lskeep_2
    params       {wpass 1.95 nfpass 3 w3 0.92 wk4 1.045 lk4 0.15 wn1 2.92 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 1.28 wp2 1.7 nf2 2}
    seed         {wpass 1.5 nfpass 3 w3 0.42 wk4 0.42 lk4 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 1.28 wp2 2 nf2 2}
    bound_sites  14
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
        sites       14
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.61929 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 2161.33 tpd_fall_ps 220.48 tr_rise_ps 83.58 tr_fall_ps 38.80 e_total_fJ 136.826 cin_fF 10.456}
            10fF {tpd_rise_ps 2187.29 tpd_fall_ps 236.95 tr_rise_ps 97.38 tr_fall_ps 50.62 e_total_fJ 151.817 cin_fF 10.456}
            30fF {tpd_rise_ps 2247.51 tpd_fall_ps 283.41 tr_rise_ps 148.14 tr_fall_ps 87.99 e_total_fJ 214.356 cin_fF 10.456}
        }
    }
    result_eval {
        sites       14
        cost        0.701391
        terms       {d_worst 0.62151 d_mean 0.66159 energy 0.91795 skew 0.92625 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1342.36 tpd_fall_ps 229.89 tr_rise_ps 54.96 tr_fall_ps 40.10 e_total_fJ 124.737 cin_fF 14.792}
            10fF {tpd_rise_ps 1360.36 tpd_fall_ps 247.03 tr_rise_ps 69.37 tr_fall_ps 52.23 e_total_fJ 140.223 cin_fF 14.792}
            30fF {tpd_rise_ps 1421.51 tpd_fall_ps 295.02 tr_rise_ps 152.51 tr_fall_ps 90.27 e_total_fJ 203.973 cin_fF 14.792}
        }
    }
    steps        {candidates 248 painted 119 cached 24 refused 106 failed 3 accepted 23}
    wall_s       821.4
}
