# Sizing of trimsizer__lskeep_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lskeep_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lskeep_4
    params       {wpass 2.6 nfpass 4 w3 0.935 wk4 1.045 lk4 0.15 wn1 2.92 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 2.42 wp2 3.28 nf2 4}
    seed         {wpass 1.5 nfpass 3 w3 0.42 wk4 0.42 lk4 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 2.56 wp2 4 nf2 4}
    bound_sites  16
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF none
    loop {
        weights     {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        cin_rule    {row: max(sky130hs peer's pin A capacitance at tt_025C_1v80, seed's); ls: none}
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
        period      10e-9
        guard_corners ss
    }
    seed_eval {
        sites       16
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.57905 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 2364.83 tpd_fall_ps 273.06 tr_rise_ps 79.14 tr_fall_ps 44.20 e_total_fJ 195.537 cin_fF 10.927}
            10fF {tpd_rise_ps 2382.07 tpd_fall_ps 285.26 tr_rise_ps 90.42 tr_fall_ps 52.25 e_total_fJ 208.101 cin_fF 10.927}
            60fF {tpd_rise_ps 2471.79 tpd_fall_ps 360.13 tr_rise_ps 153.81 tr_fall_ps 107.19 e_total_fJ 359.671 cin_fF 10.927}
        }
    }
    result_eval {
        sites       16
        cost        0.635670
        terms       {d_worst 0.54956 d_mean 0.59510 energy 0.83403 skew 0.77670 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1297.20 tpd_fall_ps 267.71 tr_rise_ps 52.23 tr_fall_ps 44.07 e_total_fJ 161.390 cin_fF 16.989}
            10fF {tpd_rise_ps 1311.51 tpd_fall_ps 280.70 tr_rise_ps 60.13 tr_fall_ps 52.58 e_total_fJ 175.255 cin_fF 16.989}
            60fF {tpd_rise_ps 1393.97 tpd_fall_ps 359.02 tr_rise_ps 157.80 tr_fall_ps 110.27 e_total_fJ 331.527 cin_fF 16.989}
        }
    }
    steps        {candidates 284 painted 126 cached 16 refused 143 failed 0 accepted 30}
    wall_s       1090.4
}
