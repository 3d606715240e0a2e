# Sizing of trimsizer__lskeep_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lskeep_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.50925 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1674.33 tpd_fall_ps 227.25 tr_rise_ps 77.68 tr_fall_ps 42.30 e_total_fJ 115.688 cin_fF 9.919}
            10fF {tpd_rise_ps 1698.47 tpd_fall_ps 244.42 tr_rise_ps 92.43 tr_fall_ps 55.02 e_total_fJ 130.849 cin_fF 9.919}
            30fF {tpd_rise_ps 1760.62 tpd_fall_ps 293.73 tr_rise_ps 161.07 tr_fall_ps 96.41 e_total_fJ 193.644 cin_fF 9.919}
        }
    }
    result_eval {
        sites       14
        cost        0.754580
        terms       {d_worst 0.67661 d_mean 0.72215 energy 0.97795 skew 0.93010 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1131.64 tpd_fall_ps 238.14 tr_rise_ps 56.45 tr_fall_ps 43.69 e_total_fJ 112.777 cin_fF 14.307}
            10fF {tpd_rise_ps 1150.44 tpd_fall_ps 256.06 tr_rise_ps 75.98 tr_fall_ps 56.75 e_total_fJ 128.322 cin_fF 14.307}
            30fF {tpd_rise_ps 1220.17 tpd_fall_ps 307.12 tr_rise_ps 177.83 tr_fall_ps 98.89 e_total_fJ 192.129 cin_fF 14.307}
        }
    }
    steps        {candidates 248 painted 119 cached 24 refused 106 failed 3 accepted 23}
    wall_s       821.4
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
