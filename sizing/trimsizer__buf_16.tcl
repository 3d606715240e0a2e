# Sizing of trimsizer__buf_16: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_16) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_16
    params       {wn1 4.38 wp1 6.63 nf1 6 wn2 8.8 wp2 15.28 nf2 16}
    seed         {wn1 2.56 wp1 4 nf1 4 wn2 10.24 wp2 16 nf2 16}
    bound_sites  22
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 16.250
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
        sites       21
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.30491 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 68.58 tpd_fall_ps 93.73 tr_rise_ps 16.60 tr_fall_ps 17.19 e_total_fJ 220.353 cin_fF 9.615}
            10fF {tpd_rise_ps 71.24 tpd_fall_ps 96.40 tr_rise_ps 18.94 tr_fall_ps 19.00 e_total_fJ 236.209 cin_fF 9.615}
            240fF {tpd_rise_ps 155.50 tpd_fall_ps 157.34 tr_rise_ps 131.75 tr_fall_ps 71.33 e_total_fJ 996.366 cin_fF 9.615}
        }
    }
    result_eval {
        sites       22
        cost        0.811419
        terms       {d_worst 0.76561 d_mean 0.76428 energy 0.96321 skew 0.23609 area 1.04762}
        post_layout {
            5fF {tpd_rise_ps 52.13 tpd_fall_ps 71.56 tr_rise_ps 12.98 tr_fall_ps 12.47 e_total_fJ 211.280 cin_fF 15.743}
            10fF {tpd_rise_ps 54.48 tpd_fall_ps 74.00 tr_rise_ps 15.36 tr_fall_ps 14.24 e_total_fJ 228.487 cin_fF 15.743}
            240fF {tpd_rise_ps 139.84 tpd_fall_ps 132.83 tr_rise_ps 135.55 tr_fall_ps 73.30 e_total_fJ 992.292 cin_fF 15.743}
        }
    }
    steps        {candidates 657 painted 260 cached 330 refused 68 failed 0 accepted 28}
    wall_s       1041.6
}
