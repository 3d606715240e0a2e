# Sizing of trimsizer__inv_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_8
    params       {wn1 5.04 wp1 8 nf1 8 st1 1}
    seed         {wn1 5.12 wp1 8 nf1 8 st1 1}
    bound_sites  9
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 22.559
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
        sites       9
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.51250 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 36.93 tpd_fall_ps 21.49 tr_rise_ps 24.82 tr_fall_ps 15.59 e_total_fJ 57.561 cin_fF 22.559}
            10fF {tpd_rise_ps 42.00 tpd_fall_ps 25.25 tr_rise_ps 29.23 tr_fall_ps 18.18 e_total_fJ 74.601 cin_fF 22.559}
            120fF {tpd_rise_ps 131.74 tpd_fall_ps 72.79 tr_rise_ps 160.27 tr_fall_ps 69.92 e_total_fJ 439.039 cin_fF 22.559}
        }
    }
    result_eval {
        sites       9
        cost        0.999623
        terms       {d_worst 0.99821 d_mean 1.00211 energy 0.99742 skew 0.50379 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 36.86 tpd_fall_ps 21.67 tr_rise_ps 24.81 tr_fall_ps 15.68 e_total_fJ 57.389 cin_fF 22.444}
            10fF {tpd_rise_ps 41.93 tpd_fall_ps 25.46 tr_rise_ps 29.21 tr_fall_ps 18.29 e_total_fJ 74.432 cin_fF 22.444}
            120fF {tpd_rise_ps 131.67 tpd_fall_ps 73.58 tr_rise_ps 160.22 tr_fall_ps 70.89 e_total_fJ 438.847 cin_fF 22.444}
        }
    }
    steps        {candidates 47 painted 24 cached 9 refused 15 failed 0 accepted 2}
    wall_s       58.1
}
