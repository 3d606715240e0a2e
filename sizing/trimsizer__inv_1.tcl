# Sizing of trimsizer__inv_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_1
    params       {wn1 0.695 wp1 1.105 nf1 1 st1 0}
    seed         {wn1 0.64 wp1 1 nf1 1 st1 0}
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.50416 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 64.77 tpd_fall_ps 40.21 tr_rise_ps 59.77 tr_fall_ps 30.06 e_total_fJ 22.760 cin_fF 2.773}
            10fF {tpd_rise_ps 95.37 tpd_fall_ps 55.45 tr_rise_ps 104.92 tr_fall_ps 47.38 e_total_fJ 39.269 cin_fF 2.773}
            15fF {tpd_rise_ps 125.81 tpd_fall_ps 70.46 tr_rise_ps 150.30 tr_fall_ps 66.36 e_total_fJ 55.638 cin_fF 2.773}
        }
    }
    result_eval {
        sites       2
        cost        0.957816
        terms       {d_worst 0.94161 d_mean 0.94912 energy 1.01583 skew 0.45971 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 61.55 tpd_fall_ps 38.89 tr_rise_ps 54.99 tr_fall_ps 28.82 e_total_fJ 23.236 cin_fF 2.950}
            10fF {tpd_rise_ps 89.24 tpd_fall_ps 53.10 tr_rise_ps 95.29 tr_fall_ps 44.55 e_total_fJ 39.776 cin_fF 2.950}
            15fF {tpd_rise_ps 116.79 tpd_fall_ps 66.97 tr_rise_ps 136.06 tr_fall_ps 61.85 e_total_fJ 56.172 cin_fF 2.950}
        }
    }
    steps        {candidates 390 painted 193 cached 162 refused 36 failed 0 accepted 6}
    wall_s       189.4
}
