# Sizing of trimsizer__lskeep_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lskeep_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.46260 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1863.57 tpd_fall_ps 284.27 tr_rise_ps 72.76 tr_fall_ps 49.09 e_total_fJ 167.057 cin_fF 10.339}
            10fF {tpd_rise_ps 1880.40 tpd_fall_ps 296.80 tr_rise_ps 84.20 tr_fall_ps 57.52 e_total_fJ 180.179 cin_fF 10.339}
            60fF {tpd_rise_ps 1971.58 tpd_fall_ps 376.52 tr_rise_ps 170.16 tr_fall_ps 118.70 e_total_fJ 332.992 cin_fF 10.339}
        }
    }
    result_eval {
        sites       16
        cost        0.681779
        terms       {d_worst 0.59679 d_mean 0.64894 energy 0.88411 skew 0.76857 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1110.23 tpd_fall_ps 279.30 tr_rise_ps 52.04 tr_fall_ps 49.07 e_total_fJ 146.452 cin_fF 16.741}
            10fF {tpd_rise_ps 1124.14 tpd_fall_ps 293.02 tr_rise_ps 61.54 tr_fall_ps 58.36 e_total_fJ 160.544 cin_fF 16.741}
            60fF {tpd_rise_ps 1218.73 tpd_fall_ps 378.73 tr_rise_ps 189.11 tr_fall_ps 125.87 e_total_fJ 317.378 cin_fF 16.741}
        }
    }
    steps        {candidates 284 painted 126 cached 16 refused 143 failed 0 accepted 30}
    wall_s       1090.4
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
