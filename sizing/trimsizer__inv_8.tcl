# Sizing of trimsizer__inv_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_8
    params       {wn1 5 wp1 8.84 nf1 8}
    seed         {wn1 5.12 wp1 8 nf1 8}
    bound_sites  9
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 21.220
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.40532 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 41.65 tpd_fall_ps 27.38 tr_rise_ps 23.95 tr_fall_ps 15.25 e_total_fJ 52.700 cin_fF 20.155}
            10fF {tpd_rise_ps 46.71 tpd_fall_ps 31.21 tr_rise_ps 28.91 tr_fall_ps 17.88 e_total_fJ 69.515 cin_fF 20.155}
            120fF {tpd_rise_ps 138.78 tpd_fall_ps 79.81 tr_rise_ps 164.30 tr_fall_ps 74.03 e_total_fJ 432.413 cin_fF 20.155}
        }
    }
    result_eval {
        sites       9
        cost        0.987559
        terms       {d_worst 0.96758 d_mean 1.00375 energy 1.00699 skew 0.31984 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 40.29 tpd_fall_ps 29.02 tr_rise_ps 22.89 tr_fall_ps 15.77 e_total_fJ 53.106 cin_fF 20.785}
            10fF {tpd_rise_ps 45.20 tpd_fall_ps 32.98 tr_rise_ps 27.29 tr_fall_ps 18.61 e_total_fJ 69.964 cin_fF 20.785}
            120fF {tpd_rise_ps 129.33 tpd_fall_ps 85.08 tr_rise_ps 148.65 tr_fall_ps 82.03 e_total_fJ 433.628 cin_fF 20.785}
        }
    }
    steps        {candidates 41 painted 22 cached 1 refused 19 failed 0 accepted 5}
    wall_s       30.8
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
