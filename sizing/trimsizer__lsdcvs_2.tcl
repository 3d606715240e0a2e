# Sizing of trimsizer__lsdcvs_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvs_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdcvs_2
    params       {wni 0.42 wpi 1.105 wn3 1.21 nf3 2 wp3 0.42 nfp3 1 lp3 0.15 wn4 1.3 nf4 2 wp4 0.97 nfp4 2 lp4 0.15 wno 1.21 wpo 1.95 nfo 2}
    seed         {wni 0.42 wpi 0.63 wn3 1 nf3 2 wp3 0.42 nfp3 1 lp3 0.15 wn4 1 nf4 2 wp4 0.42 nfp4 1 lp4 0.15 wno 1.28 wpo 2 nfo 2}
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.95119 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 107.65 tpd_fall_ps 319.92 tr_rise_ps 42.52 tr_fall_ps 39.39 e_total_fJ 81.726 cin_fF 4.325}
            10fF {tpd_rise_ps 125.49 tpd_fall_ps 336.12 tr_rise_ps 63.42 tr_fall_ps 51.52 e_total_fJ 98.098 cin_fF 4.325}
            30fF {tpd_rise_ps 188.68 tpd_fall_ps 382.74 tr_rise_ps 152.89 tr_fall_ps 91.65 e_total_fJ 163.735 cin_fF 4.325}
        }
    }
    result_eval {
        sites       11
        cost        0.801257
        terms       {d_worst 0.69039 d_mean 0.77930 energy 1.14856 skew 0.47889 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 110.18 tpd_fall_ps 220.04 tr_rise_ps 46.34 tr_fall_ps 27.90 e_total_fJ 94.938 cin_fF 5.116}
            10fF {tpd_rise_ps 129.84 tpd_fall_ps 232.89 tr_rise_ps 67.38 tr_fall_ps 39.27 e_total_fJ 111.601 cin_fF 5.116}
            30fF {tpd_rise_ps 195.22 tpd_fall_ps 272.53 tr_rise_ps 156.28 tr_fall_ps 82.08 e_total_fJ 177.281 cin_fF 5.116}
        }
    }
    steps        {candidates 290 painted 133 cached 20 refused 138 failed 0 accepted 28}
    wall_s       860.8
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
