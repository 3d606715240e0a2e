# Sizing of trimsizer__lsdcvs_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvs_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.91309 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 105.38 tpd_fall_ps 310.83 tr_rise_ps 56.18 tr_fall_ps 40.42 e_total_fJ 75.209 cin_fF 4.289}
            10fF {tpd_rise_ps 134.22 tpd_fall_ps 331.34 tr_rise_ps 95.18 tr_fall_ps 57.99 e_total_fJ 91.802 cin_fF 4.289}
            15fF {tpd_rise_ps 162.29 tpd_fall_ps 348.83 tr_rise_ps 135.01 tr_fall_ps 74.81 e_total_fJ 108.237 cin_fF 4.289}
        }
    }
    result_eval {
        sites       10
        cost        0.810285
        terms       {d_worst 0.69337 d_mean 0.79404 energy 1.16964 skew 0.43176 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 112.65 tpd_fall_ps 215.12 tr_rise_ps 59.84 tr_fall_ps 28.25 e_total_fJ 89.393 cin_fF 5.082}
            10fF {tpd_rise_ps 142.25 tpd_fall_ps 230.14 tr_rise_ps 97.40 tr_fall_ps 43.10 e_total_fJ 105.951 cin_fF 5.082}
            15fF {tpd_rise_ps 170.37 tpd_fall_ps 243.57 tr_rise_ps 136.33 tr_fall_ps 57.85 e_total_fJ 122.350 cin_fF 5.082}
        }
    }
    steps        {candidates 279 painted 122 cached 23 refused 135 failed 0 accepted 26}
    wall_s       720.5
}
