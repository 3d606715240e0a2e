# Sizing of trimsizer__inv_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_4
    params       {wn1 2.82 wp1 4.42 nf1 4}
    seed         {wn1 2.56 wp1 4 nf1 4}
    bound_sites  5
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 10.820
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.51644 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 34.83 tpd_fall_ps 19.78 tr_rise_ps 24.13 tr_fall_ps 15.44 e_total_fJ 31.957 cin_fF 9.546}
            10fF {tpd_rise_ps 42.92 tpd_fall_ps 26.06 tr_rise_ps 31.55 tr_fall_ps 19.68 e_total_fJ 48.806 cin_fF 9.546}
            60fF {tpd_rise_ps 112.49 tpd_fall_ps 64.25 tr_rise_ps 129.98 tr_fall_ps 58.44 e_total_fJ 213.881 cin_fF 9.546}
        }
    }
    result_eval {
        sites       5
        cost        0.975547
        terms       {d_worst 0.96686 d_mean 0.96149 energy 1.03282 skew 0.51005 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 33.76 tpd_fall_ps 18.88 tr_rise_ps 23.36 tr_fall_ps 14.94 e_total_fJ 33.281 cin_fF 10.363}
            10fF {tpd_rise_ps 41.42 tpd_fall_ps 24.77 tr_rise_ps 29.82 tr_fall_ps 18.91 e_total_fJ 50.133 cin_fF 10.363}
            60fF {tpd_rise_ps 104.16 tpd_fall_ps 60.06 tr_rise_ps 117.63 tr_fall_ps 53.30 e_total_fJ 215.442 cin_fF 10.363}
        }
    }
    steps        {candidates 39 painted 17 cached 1 refused 22 failed 0 accepted 3}
    wall_s       18.0
}
