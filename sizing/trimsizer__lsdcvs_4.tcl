# Sizing of trimsizer__lsdcvs_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvs_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.01400 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 120.97 tpd_fall_ps 381.58 tr_rise_ps 36.53 tr_fall_ps 42.53 e_total_fJ 125.355 cin_fF 4.288}
            10fF {tpd_rise_ps 132.52 tpd_fall_ps 393.30 tr_rise_ps 45.70 tr_fall_ps 50.27 e_total_fJ 139.704 cin_fF 4.288}
            60fF {tpd_rise_ps 208.83 tpd_fall_ps 465.30 tr_rise_ps 135.01 tr_fall_ps 103.46 e_total_fJ 300.495 cin_fF 4.288}
        }
    }
    result_eval {
        sites       13
        cost        0.802064
        terms       {d_worst 0.75611 d_mean 0.77626 energy 0.91769 skew 0.72639 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 100.60 tpd_fall_ps 286.84 tr_rise_ps 31.78 tr_fall_ps 35.18 e_total_fJ 113.789 cin_fF 5.028}
            10fF {tpd_rise_ps 111.79 tpd_fall_ps 299.05 tr_rise_ps 41.57 tr_fall_ps 43.93 e_total_fJ 129.454 cin_fF 5.028}
            60fF {tpd_rise_ps 190.80 tpd_fall_ps 374.05 tr_rise_ps 138.87 tr_fall_ps 106.20 e_total_fJ 293.286 cin_fF 5.028}
        }
    }
    steps        {candidates 350 painted 201 cached 24 refused 126 failed 0 accepted 31}
    wall_s       1575.9
}
