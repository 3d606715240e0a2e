# Sizing of trimsizer__lsdiode_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdiode_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdiode_4
    params       {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nfd3 1 wd3 0.45 ld3 0.5 fd3 pfet_01v8_lvt nf3 6 nfp3 1 wn3 3.12 wp3 0.45 lp3 0.35 fp3 pfet_01v8_lvt fn3 nfet_01v8_lvt nfd4 2 wd4 2.2 ld4 0.35 fd4 pfet_01v8_lvt nf4 6 nfp4 2 wn4 3.9 wp4 1.12 lp4 0.35 fp4 pfet_01v8_lvt fn4 nfet_01v8_lvt nfo 4 wno 2.56 wpo 4}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nfd3 1 wd3 1.1 ld3 0.35 fd3 pfet_01v8_lvt nf3 6 nfp3 1 wn3 3.9 wp3 0.56 lp3 0.35 fp3 pfet_01v8_lvt fn3 nfet_01v8_lvt nfd4 2 wd4 2.2 ld4 0.35 fd4 pfet_01v8_lvt nf4 6 nfp4 2 wn4 3.9 wp4 1.12 lp4 0.35 fp4 pfet_01v8_lvt fn4 nfet_01v8_lvt nfo 4 wno 2.56 wpo 4}
    bound_sites  29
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
        guard_corners {ss ss_n40C_1v80_vmin ss_100C_1v80_vmin fs_n40C_1v80_vmin sf_n40C_1v80_vmin}
        vddl_min    0.8
        cost_corner tt_025C_1v80_vmin
        budget      70
    }
    seed_eval {
        sites       29
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.23596 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 229.10 tpd_fall_ps 997.47 tr_rise_ps 62.17 tr_fall_ps 113.51 e_total_fJ 198.766 cin_fF 13.083}
            10fF {tpd_rise_ps 246.78 tpd_fall_ps 1018.03 tr_rise_ps 78.62 tr_fall_ps 127.98 e_total_fJ 210.765 cin_fF 13.083}
            60fF {tpd_rise_ps 363.83 tpd_fall_ps 1158.29 tr_rise_ps 192.92 tr_fall_ps 238.29 e_total_fJ 354.544 cin_fF 13.083}
        }
    }
    result_eval {
        sites       29
        cost        0.952043
        terms       {d_worst 0.92534 d_mean 0.93965 energy 1.05635 skew 1.11505 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 229.03 tpd_fall_ps 922.28 tr_rise_ps 63.16 tr_fall_ps 112.87 e_total_fJ 210.276 cin_fF 13.089}
            10fF {tpd_rise_ps 246.98 tpd_fall_ps 942.74 tr_rise_ps 80.04 tr_fall_ps 127.31 e_total_fJ 222.333 cin_fF 13.089}
            60fF {tpd_rise_ps 367.55 tpd_fall_ps 1082.51 tr_rise_ps 198.55 tr_fall_ps 237.54 e_total_fJ 366.293 cin_fF 13.089}
        }
    }
    steps        {candidates 165 painted 0 cached 71 refused 95 failed 26 accepted 7}
    wall_s       0.1
    stopped      {budget of 70 evaluated points reached at level 0.10, pass 1, before wp3}
}
