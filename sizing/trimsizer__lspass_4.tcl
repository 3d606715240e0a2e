# Sizing of trimsizer__lspass_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lspass_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lspass_4
    params       {wpass 2.6 nfpass 4 wk 0.87 lk 0.15 wn1 2.92 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 2.48 wp2 3.66 nf2 4}
    seed         {wpass 1.5 nfpass 3 wk 0.42 lk 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 2.56 wp2 4 nf2 4}
    bound_sites  14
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
        sites       14
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.43526 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1776.68 tpd_fall_ps 287.02 tr_rise_ps 60.91 tr_fall_ps 48.63 e_total_fJ 166.585 cin_fF 11.629}
            10fF {tpd_rise_ps 1791.11 tpd_fall_ps 299.50 tr_rise_ps 69.47 tr_fall_ps 57.02 e_total_fJ 179.995 cin_fF 11.629}
            60fF {tpd_rise_ps 1872.45 tpd_fall_ps 378.74 tr_rise_ps 161.92 tr_fall_ps 117.78 e_total_fJ 333.780 cin_fF 11.629}
        }
    }
    result_eval {
        sites       14
        cost        0.701967
        terms       {d_worst 0.60562 d_mean 0.66318 energy 0.97770 skew 0.75412 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1074.60 tpd_fall_ps 290.41 tr_rise_ps 45.21 tr_fall_ps 49.79 e_total_fJ 162.485 cin_fF 19.620}
            10fF {tpd_rise_ps 1086.15 tpd_fall_ps 303.90 tr_rise_ps 53.68 tr_fall_ps 58.92 e_total_fJ 176.366 cin_fF 19.620}
            60fF {tpd_rise_ps 1171.93 tpd_fall_ps 388.73 tr_rise_ps 173.68 tr_fall_ps 125.18 e_total_fJ 332.700 cin_fF 19.620}
        }
    }
    steps        {candidates 209 painted 90 cached 13 refused 107 failed 0 accepted 21}
    wall_s       726.7
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
