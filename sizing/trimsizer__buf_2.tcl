# Sizing of trimsizer__buf_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_2
    params       {wn1 0.63 wp1 1.105 nf1 1 wn2 1.42 wp2 1.94 nf2 2 st1 0 st2 0}
    seed         {wn1 0.42 wp1 0.63 nf1 1 wn2 1.28 wp2 2 nf2 2 st1 0 st2 0}
    bound_sites  5
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 2.730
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
        sites       5
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.17999 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 86.00 tpd_fall_ps 106.70 tr_rise_ps 37.82 tr_fall_ps 28.46 e_total_fJ 43.862 cin_fF 1.957}
            10fF {tpd_rise_ps 102.66 tpd_fall_ps 119.28 tr_rise_ps 59.95 tr_fall_ps 38.98 e_total_fJ 60.569 cin_fF 1.957}
            30fF {tpd_rise_ps 165.12 tpd_fall_ps 157.18 tr_rise_ps 151.95 tr_fall_ps 77.14 e_total_fJ 126.179 cin_fF 1.957}
        }
    }
    result_eval {
        sites       5
        cost        0.846064
        terms       {d_worst 0.77638 d_mean 0.83030 energy 1.05072 skew 0.03189 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 76.24 tpd_fall_ps 82.63 tr_rise_ps 36.72 tr_fall_ps 22.01 e_total_fJ 46.475 cin_fF 2.727}
            10fF {tpd_rise_ps 92.81 tpd_fall_ps 92.59 tr_rise_ps 59.91 tr_fall_ps 31.01 e_total_fJ 63.253 cin_fF 2.727}
            30fF {tpd_rise_ps 156.57 tpd_fall_ps 123.96 tr_rise_ps 155.17 tr_fall_ps 65.20 e_total_fJ 128.870 cin_fF 2.727}
        }
    }
    steps        {candidates 158 painted 84 cached 22 refused 53 failed 0 accepted 22}
    wall_s       110.8
}
