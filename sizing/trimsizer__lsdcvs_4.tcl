# Sizing of trimsizer__lsdcvs_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvs_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdcvs_4
    params       {wni 0.42 wpi 1.105 wn3 1.2 nf3 2 wp3 0.42 nfp3 1 lp3 0.18 wn4 1.25 nf4 2 wp4 0.565 nfp4 1 lp4 0.15 wno 1.92 wpo 3.82 nfo 4}
    seed         {wni 0.42 wpi 0.63 wn3 1 nf3 2 wp3 0.42 nfp3 1 lp3 0.15 wn4 1 nf4 2 wp4 0.42 nfp4 1 lp4 0.15 wno 2.56 wpo 4 nfo 4}
    bound_sites  13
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
        sites       13
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.96950 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 127.62 tpd_fall_ps 378.94 tr_rise_ps 39.87 tr_fall_ps 46.65 e_total_fJ 116.536 cin_fF 4.324}
            10fF {tpd_rise_ps 139.58 tpd_fall_ps 391.02 tr_rise_ps 50.58 tr_fall_ps 54.84 e_total_fJ 131.133 cin_fF 4.324}
            60fF {tpd_rise_ps 225.48 tpd_fall_ps 467.83 tr_rise_ps 160.80 tr_fall_ps 114.40 e_total_fJ 292.053 cin_fF 4.324}
        }
    }
    result_eval {
        sites       13
        cost        0.817228
        terms       {d_worst 0.77485 d_mean 0.79552 energy 0.91763 skew 0.70987 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 108.01 tpd_fall_ps 291.82 tr_rise_ps 36.65 tr_fall_ps 39.48 e_total_fJ 105.737 cin_fF 5.035}
            10fF {tpd_rise_ps 120.47 tpd_fall_ps 304.79 tr_rise_ps 48.81 tr_fall_ps 49.16 e_total_fJ 121.530 cin_fF 5.035}
            60fF {tpd_rise_ps 212.60 tpd_fall_ps 387.22 tr_rise_ps 169.89 tr_fall_ps 122.51 e_total_fJ 285.165 cin_fF 5.035}
        }
    }
    steps        {candidates 350 painted 201 cached 24 refused 126 failed 0 accepted 31}
    wall_s       1575.9
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
