# Sizing of trimsizer__buf_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_1
    params       {wn1 0.605 wp1 0.95 nf1 1 wn2 0.71 wp2 1.105 nf2 1 st1 0 st2 0}
    seed         {wn1 0.42 wp1 0.63 nf1 1 wn2 0.64 wp2 1 nf2 1 st1 0 st2 0}
    bound_sites  4
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 2.530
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
        sites       4
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.06376 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 88.86 tpd_fall_ps 94.60 tr_rise_ps 59.99 tr_fall_ps 33.80 e_total_fJ 33.952 cin_fF 1.955}
            10fF {tpd_rise_ps 119.59 tpd_fall_ps 112.09 tr_rise_ps 105.01 tr_fall_ps 52.52 e_total_fJ 50.445 cin_fF 1.955}
            15fF {tpd_rise_ps 150.00 tpd_fall_ps 128.11 tr_rise_ps 150.31 tr_fall_ps 71.32 e_total_fJ 66.760 cin_fF 1.955}
        }
    }
    result_eval {
        sites       4
        cost        0.924631
        terms       {d_worst 0.89748 d_mean 0.89594 energy 1.05987 skew 0.06031 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 80.61 tpd_fall_ps 83.78 tr_rise_ps 54.82 tr_fall_ps 29.72 e_total_fJ 36.460 cin_fF 2.527}
            10fF {tpd_rise_ps 108.45 tpd_fall_ps 99.11 tr_rise_ps 95.34 tr_fall_ps 46.57 e_total_fJ 52.990 cin_fF 2.527}
            15fF {tpd_rise_ps 135.98 tpd_fall_ps 113.29 tr_rise_ps 136.06 tr_fall_ps 63.56 e_total_fJ 69.347 cin_fF 2.527}
        }
    }
    steps        {candidates 137 painted 66 cached 25 refused 47 failed 0 accepted 9}
    wall_s       70.9
}
