# Sizing of trimsizer__lspass_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lspass_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lspass_2
    params       {wpass 1.95 nfpass 3 wk 0.87 lk 0.15 wn1 2.78 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 1.28 wp2 1.87 nf2 2}
    seed         {wpass 1.5 nfpass 3 wk 0.42 lk 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 1.28 wp2 2 nf2 2}
    bound_sites  12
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
        sites       12
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.57792 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1923.04 tpd_fall_ps 219.84 tr_rise_ps 65.05 tr_fall_ps 38.52 e_total_fJ 131.396 cin_fF 11.363}
            10fF {tpd_rise_ps 1942.51 tpd_fall_ps 236.17 tr_rise_ps 74.98 tr_fall_ps 50.20 e_total_fJ 146.606 cin_fF 11.363}
            30fF {tpd_rise_ps 1994.87 tpd_fall_ps 282.14 tr_rise_ps 135.36 tr_fall_ps 87.18 e_total_fJ 209.575 cin_fF 11.363}
        }
    }
    result_eval {
        sites       12
        cost        0.740841
        terms       {d_worst 0.65507 d_mean 0.69823 energy 1.01400 skew 0.94731 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1258.68 tpd_fall_ps 234.13 tr_rise_ps 44.96 tr_fall_ps 40.21 e_total_fJ 133.213 cin_fF 17.053}
            10fF {tpd_rise_ps 1273.51 tpd_fall_ps 251.13 tr_rise_ps 59.24 tr_fall_ps 52.21 e_total_fJ 148.682 cin_fF 17.053}
            30fF {tpd_rise_ps 1329.53 tpd_fall_ps 298.75 tr_rise_ps 139.23 tr_fall_ps 89.76 e_total_fJ 212.537 cin_fF 17.053}
        }
    }
    steps        {candidates 230 painted 110 cached 31 refused 90 failed 2 accepted 23}
    wall_s       698.0
}
