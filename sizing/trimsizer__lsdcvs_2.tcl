# Sizing of trimsizer__lsdcvs_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvs_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdcvs_2
    params       {wni 0.42 wpi 1.105 wn3 1.2 nf3 2 wp3 0.42 nfp3 1 lp3 0.18 wn4 1.25 nf4 2 wp4 0.565 nfp4 1 lp4 0.15 wno 1.22 wpo 1.94 nfo 2}
    seed         {wni 0.42 wpi 0.63 wn3 1 nf3 2 wp3 0.42 nfp3 1 lp3 0.15 wn4 1 nf4 2 wp4 0.42 nfp4 1 lp4 0.15 wno 1.28 wpo 2 nfo 2}
    bound_sites  11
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
        sites       11
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.00983 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 102.36 tpd_fall_ps 328.48 tr_rise_ps 37.80 tr_fall_ps 36.35 e_total_fJ 89.251}
            10fF {tpd_rise_ps 118.88 tpd_fall_ps 344.01 tr_rise_ps 55.63 tr_fall_ps 47.58 e_total_fJ 105.623}
            30fF {tpd_rise_ps 176.17 tpd_fall_ps 387.92 tr_rise_ps 132.64 tr_fall_ps 83.66 e_total_fJ 171.436}
        }
    }
    result_eval {
        sites       11
        cost        0.827091
        terms       {d_worst 0.76825 d_mean 0.80542 energy 0.99569 skew 0.70144 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 93.10 tpd_fall_ps 251.18 tr_rise_ps 36.44 tr_fall_ps 31.34 e_total_fJ 88.710}
            10fF {tpd_rise_ps 110.08 tpd_fall_ps 265.46 tr_rise_ps 56.20 tr_fall_ps 42.07 e_total_fJ 105.326}
            30fF {tpd_rise_ps 169.44 tpd_fall_ps 306.47 tr_rise_ps 136.18 tr_fall_ps 78.48 e_total_fJ 171.233}
        }
    }
    steps        {candidates 238 painted 101 cached 16 refused 122 failed 0 accepted 23}
    wall_s       327.0
}
