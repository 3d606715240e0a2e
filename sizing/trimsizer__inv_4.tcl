# Sizing of trimsizer__inv_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_4
    params       {wn1 2.54 wp1 4.42 nf1 4 st1 0}
    seed         {wn1 2.56 wp1 4 nf1 4 st1 0}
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.46228 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 41.24 tpd_fall_ps 25.24 tr_rise_ps 27.87 tr_fall_ps 17.28 e_total_fJ 34.638 cin_fF 10.194}
            10fF {tpd_rise_ps 49.62 tpd_fall_ps 31.50 tr_rise_ps 37.64 tr_fall_ps 21.82 e_total_fJ 51.516 cin_fF 10.194}
            60fF {tpd_rise_ps 129.64 tpd_fall_ps 72.53 tr_rise_ps 156.05 tr_fall_ps 68.21 e_total_fJ 216.405 cin_fF 10.194}
        }
    }
    result_eval {
        sites       5
        cost        0.982374
        terms       {d_worst 0.96433 d_mean 0.98783 energy 1.02237 skew 0.39880 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 39.87 tpd_fall_ps 25.99 tr_rise_ps 26.66 tr_fall_ps 17.43 e_total_fJ 35.587 cin_fF 10.588}
            10fF {tpd_rise_ps 47.75 tpd_fall_ps 32.20 tr_rise_ps 35.18 tr_fall_ps 21.94 e_total_fJ 52.494 cin_fF 10.588}
            60fF {tpd_rise_ps 120.23 tpd_fall_ps 73.46 tr_rise_ps 140.87 tr_fall_ps 68.92 e_total_fJ 217.647 cin_fF 10.588}
        }
    }
    steps        {candidates 57 painted 24 cached 6 refused 28 failed 0 accepted 3}
    wall_s       35.5
}
