# Sizing of trimsizer__lspass_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lspass_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lspass_1
    params       {wpass 1.95 nfpass 3 wk 0.825 lk 0.15 wn1 2.58 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 0.64 wp2 0.95 nf2 1}
    seed         {wpass 1.5 nfpass 3 wk 0.42 lk 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 0.64 wp2 1 nf2 1}
    bound_sites  11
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
        sites       11
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.58425 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1823.26 tpd_fall_ps 202.13 tr_rise_ps 72.97 tr_fall_ps 43.39 e_total_fJ 108.366 cin_fF 10.903}
            10fF {tpd_rise_ps 1849.53 tpd_fall_ps 223.89 tr_rise_ps 101.47 tr_fall_ps 61.45 e_total_fJ 124.161 cin_fF 10.903}
            15fF {tpd_rise_ps 1875.48 tpd_fall_ps 242.25 tr_rise_ps 137.03 tr_fall_ps 78.40 e_total_fJ 140.036 cin_fF 10.903}
        }
    }
    result_eval {
        sites       11
        cost        0.765564
        terms       {d_worst 0.68722 d_mean 0.72545 energy 1.02006 skew 1.01225 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1248.17 tpd_fall_ps 213.40 tr_rise_ps 60.26 tr_fall_ps 45.39 e_total_fJ 110.585 cin_fF 15.250}
            10fF {tpd_rise_ps 1275.84 tpd_fall_ps 236.09 tr_rise_ps 98.64 tr_fall_ps 63.71 e_total_fJ 126.608 cin_fF 15.250}
            15fF {tpd_rise_ps 1303.80 tpd_fall_ps 255.07 tr_rise_ps 140.57 tr_fall_ps 80.72 e_total_fJ 142.676 cin_fF 15.250}
        }
    }
    steps        {candidates 192 painted 87 cached 33 refused 73 failed 2 accepted 16}
    wall_s       519.0
}
