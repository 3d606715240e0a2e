# Sizing of trimsizer__inv_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_2
    params       {wn1 1.27 wp1 2.21 nf1 2 st1 0}
    seed         {wn1 1.28 wp1 2 nf1 2 st1 0}
    bound_sites  3
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 5.410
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
        sites       3
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.46752 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 47.37 tpd_fall_ps 29.39 tr_rise_ps 36.51 tr_fall_ps 21.45 e_total_fJ 25.673 cin_fF 5.214}
            10fF {tpd_rise_ps 62.91 tpd_fall_ps 39.10 tr_rise_ps 57.63 tr_fall_ps 29.01 e_total_fJ 42.382 cin_fF 5.214}
            30fF {tpd_rise_ps 124.84 tpd_fall_ps 69.62 tr_rise_ps 150.82 tr_fall_ps 65.59 e_total_fJ 108.112 cin_fF 5.214}
        }
    }
    result_eval {
        sites       3
        cost        0.971453
        terms       {d_worst 0.95097 d_mean 0.97645 energy 1.01464 skew 0.39364 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 45.43 tpd_fall_ps 30.00 tr_rise_ps 34.06 tr_fall_ps 21.60 e_total_fJ 26.153 cin_fF 5.408}
            10fF {tpd_rise_ps 59.44 tpd_fall_ps 39.69 tr_rise_ps 52.54 tr_fall_ps 29.23 e_total_fJ 42.898 cin_fF 5.408}
            30fF {tpd_rise_ps 115.33 tpd_fall_ps 70.45 tr_rise_ps 135.57 tr_fall_ps 66.26 e_total_fJ 108.719 cin_fF 5.408}
        }
    }
    steps        {candidates 101 painted 56 cached 13 refused 33 failed 0 accepted 20}
    wall_s       62.1
}
