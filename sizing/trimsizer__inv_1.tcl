# Sizing of trimsizer__inv_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_1
    params       {wn1 0.73 wp1 1.105 nf1 1}
    seed         {wn1 0.64 wp1 1 nf1 1}
    bound_sites  3
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 2.950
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
        sites       2
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.49018 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 59.15 tpd_fall_ps 37.11 tr_rise_ps 52.24 tr_fall_ps 27.50 e_total_fJ 21.945 cin_fF 2.551}
            10fF {tpd_rise_ps 87.05 tpd_fall_ps 51.54 tr_rise_ps 92.41 tr_fall_ps 42.82 e_total_fJ 38.460 cin_fF 2.551}
            15fF {tpd_rise_ps 114.86 tpd_fall_ps 65.51 tr_rise_ps 133.24 tr_fall_ps 59.84 e_total_fJ 54.845 cin_fF 2.551}
        }
    }
    result_eval {
        sites       2
        cost        0.953859
        terms       {d_worst 0.94246 d_mean 0.93633 energy 1.01697 skew 0.47425 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 56.32 tpd_fall_ps 34.55 tr_rise_ps 48.29 tr_fall_ps 25.64 e_total_fJ 22.444 cin_fF 2.783}
            10fF {tpd_rise_ps 81.48 tpd_fall_ps 47.56 tr_rise_ps 84.10 tr_fall_ps 38.45 e_total_fJ 38.986 cin_fF 2.783}
            15fF {tpd_rise_ps 106.58 tpd_fall_ps 59.72 tr_rise_ps 120.87 tr_fall_ps 52.85 e_total_fJ 55.395 cin_fF 2.783}
        }
    }
    steps        {candidates 340 painted 183 cached 135 refused 23 failed 0 accepted 8}
    wall_s       149.4
}
