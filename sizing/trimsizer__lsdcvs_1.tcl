# Sizing of trimsizer__lsdcvs_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvs_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdcvs_1
    params       {wni 0.42 wpi 1.105 wn3 1.2 nf3 2 wp3 0.42 nfp3 1 lp3 0.15 wn4 1.3 nf4 2 wp4 0.93 nfp4 2 lp4 0.15 wno 0.73 wpo 1 nfo 1}
    seed         {wni 0.42 wpi 0.63 wn3 1 nf3 2 wp3 0.42 nfp3 1 lp3 0.15 wn4 1 nf4 2 wp4 0.42 nfp4 1 lp4 0.15 wno 0.64 wpo 1 nfo 1}
    bound_sites  10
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
        sites       10
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.83990 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 111.38 tpd_fall_ps 300.08 tr_rise_ps 63.19 tr_fall_ps 44.05 e_total_fJ 68.193 cin_fF 4.325}
            10fF {tpd_rise_ps 142.63 tpd_fall_ps 321.73 tr_rise_ps 106.83 tr_fall_ps 63.32 e_total_fJ 84.731 cin_fF 4.325}
            15fF {tpd_rise_ps 173.25 tpd_fall_ps 340.35 tr_rise_ps 151.42 tr_fall_ps 81.84 e_total_fJ 101.124 cin_fF 4.325}
        }
    }
    result_eval {
        sites       10
        cost        0.827188
        terms       {d_worst 0.71477 d_mean 0.81236 energy 1.17678 skew 0.40517 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 117.53 tpd_fall_ps 214.09 tr_rise_ps 66.56 tr_fall_ps 32.01 e_total_fJ 81.705 cin_fF 5.116}
            10fF {tpd_rise_ps 149.49 tpd_fall_ps 230.36 tr_rise_ps 109.00 tr_fall_ps 48.55 e_total_fJ 98.253 cin_fF 5.116}
            15fF {tpd_rise_ps 180.22 tpd_fall_ps 244.96 tr_rise_ps 152.71 tr_fall_ps 64.94 e_total_fJ 114.636 cin_fF 5.116}
        }
    }
    steps        {candidates 279 painted 122 cached 23 refused 135 failed 0 accepted 26}
    wall_s       720.5
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
