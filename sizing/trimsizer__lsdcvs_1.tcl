# Sizing of trimsizer__lsdcvs_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvs_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdcvs_1
    params       {wni 0.42 wpi 1.105 wn3 1.2 nf3 2 wp3 0.42 nfp3 1 lp3 0.18 wn4 1.25 nf4 2 wp4 0.565 nfp4 1 lp4 0.15 wno 0.73 wpo 1 nfo 1}
    seed         {wni 0.42 wpi 0.63 wn3 1 nf3 2 wp3 0.42 nfp3 1 lp3 0.15 wn4 1 nf4 2 wp4 0.42 nfp4 1 lp4 0.15 wno 0.64 wpo 1 nfo 1}
    bound_sites  10
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    loop {
        weights     {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
        period      10e-9
        guard_corners ss
    }
    seed_eval {
        sites       10
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.91309 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 105.38 tpd_fall_ps 310.83 tr_rise_ps 56.18 tr_fall_ps 40.42 e_total_fJ 75.209}
            10fF {tpd_rise_ps 134.22 tpd_fall_ps 331.34 tr_rise_ps 95.18 tr_fall_ps 57.99 e_total_fJ 91.802}
            15fF {tpd_rise_ps 162.29 tpd_fall_ps 348.83 tr_rise_ps 135.01 tr_fall_ps 74.81 e_total_fJ 108.237}
        }
    }
    result_eval {
        sites       10
        cost        0.837512
        terms       {d_worst 0.76949 d_mean 0.82380 energy 1.02425 skew 0.59399 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 101.45 tpd_fall_ps 238.42 tr_rise_ps 57.05 tr_fall_ps 33.99 e_total_fJ 77.229}
            10fF {tpd_rise_ps 130.81 tpd_fall_ps 255.73 tr_rise_ps 96.23 tr_fall_ps 49.20 e_total_fJ 93.832}
            15fF {tpd_rise_ps 158.97 tpd_fall_ps 270.60 tr_rise_ps 135.88 tr_fall_ps 63.84 e_total_fJ 110.261}
        }
    }
    steps        {candidates 206 painted 85 cached 17 refused 105 failed 0 accepted 25}
    wall_s       243.8
}
