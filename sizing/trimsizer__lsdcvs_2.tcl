# Sizing of trimsizer__lsdcvs_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvs_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.00983 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 102.36 tpd_fall_ps 328.48 tr_rise_ps 37.80 tr_fall_ps 36.35 e_total_fJ 89.251 cin_fF 4.289}
            10fF {tpd_rise_ps 118.88 tpd_fall_ps 344.01 tr_rise_ps 55.63 tr_fall_ps 47.58 e_total_fJ 105.623 cin_fF 4.289}
            30fF {tpd_rise_ps 176.17 tpd_fall_ps 387.92 tr_rise_ps 132.64 tr_fall_ps 83.66 e_total_fJ 171.436 cin_fF 4.289}
        }
    }
    result_eval {
        sites       11
        cost        0.788107
        terms       {d_worst 0.66963 d_mean 0.76548 energy 1.15713 skew 0.48451 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 107.65 tpd_fall_ps 219.32 tr_rise_ps 43.03 tr_fall_ps 24.04 e_total_fJ 104.444 cin_fF 5.085}
            10fF {tpd_rise_ps 126.15 tpd_fall_ps 231.00 tr_rise_ps 60.74 tr_fall_ps 33.72 e_total_fJ 121.052 cin_fF 5.085}
            30fF {tpd_rise_ps 185.70 tpd_fall_ps 266.52 tr_rise_ps 136.40 tr_fall_ps 69.76 e_total_fJ 186.833 cin_fF 5.085}
        }
    }
    steps        {candidates 290 painted 133 cached 20 refused 138 failed 0 accepted 28}
    wall_s       860.8
}
