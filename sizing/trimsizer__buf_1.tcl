# Sizing of trimsizer__buf_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_1
    params       {wn1 0.67 wp1 0.905 nf1 1 wn2 0.73 wp2 1.105 nf2 1}
    seed         {wn1 0.42 wp1 0.63 nf1 1 wn2 0.64 wp2 1 nf2 1}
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.05941 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 83.75 tpd_fall_ps 91.39 tr_rise_ps 52.63 tr_fall_ps 30.75 e_total_fJ 34.565 cin_fF 1.888}
            10fF {tpd_rise_ps 111.92 tpd_fall_ps 107.83 tr_rise_ps 93.19 tr_fall_ps 47.81 e_total_fJ 51.117 cin_fF 1.888}
            15fF {tpd_rise_ps 139.79 tpd_fall_ps 122.80 tr_rise_ps 133.98 tr_fall_ps 64.93 e_total_fJ 67.494 cin_fF 1.888}
        }
    }
    result_eval {
        sites       4
        cost        0.906521
        terms       {d_worst 0.87506 d_mean 0.87220 energy 1.06228 skew 0.05771 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 72.03 tpd_fall_ps 80.44 tr_rise_ps 47.88 tr_fall_ps 26.39 e_total_fJ 37.214 cin_fF 2.527}
            10fF {tpd_rise_ps 97.47 tpd_fall_ps 94.49 tr_rise_ps 84.56 tr_fall_ps 41.22 e_total_fJ 53.804 cin_fF 2.527}
            15fF {tpd_rise_ps 122.63 tpd_fall_ps 107.38 tr_rise_ps 121.32 tr_fall_ps 56.16 e_total_fJ 70.205 cin_fF 2.527}
        }
    }
    steps        {candidates 84 painted 52 cached 4 refused 29 failed 0 accepted 14}
    wall_s       43.7
}
