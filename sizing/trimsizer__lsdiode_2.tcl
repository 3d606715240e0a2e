# Sizing of trimsizer__lsdiode_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdiode_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdiode_2
    params       {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nfd3 1 wd3 0.51 ld3 0.5 fd3 pfet_01v8_lvt nf3 4 nfp3 1 wn3 2.08 wp3 0.5 lp3 0.35 fp3 pfet_01v8_lvt fn3 nfet_01v8_lvt nfd4 2 wd4 2 ld4 0.35 fd4 pfet_01v8_lvt nf4 5 nfp4 2 wn4 3.25 wp4 1 lp4 0.35 fp4 pfet_01v8_lvt fn4 nfet_01v8_lvt nfo 2 wno 1.28 wpo 2}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nfd3 1 wd3 1 ld3 0.35 fd3 pfet_01v8_lvt nf3 5 nfp3 1 wn3 3.25 wp3 0.5 lp3 0.35 fp3 pfet_01v8_lvt fn3 nfet_01v8_lvt nfd4 2 wd4 2 ld4 0.35 fd4 pfet_01v8_lvt nf4 5 nfp4 2 wn4 3.25 wp4 1 lp4 0.35 fp4 pfet_01v8_lvt fn4 nfet_01v8_lvt nfo 2 wno 1.28 wpo 2}
    bound_sites  26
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
        budget      68
    }
    seed_eval {
        sites       26
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.13786 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 228.56 tpd_fall_ps 868.05 tr_rise_ps 74.32 tr_fall_ps 100.49 e_total_fJ 135.770 cin_fF 11.902}
            10fF {tpd_rise_ps 257.21 tpd_fall_ps 899.95 tr_rise_ps 100.24 tr_fall_ps 124.87 e_total_fJ 149.554 cin_fF 11.902}
            30fF {tpd_rise_ps 340.89 tpd_fall_ps 996.74 tr_rise_ps 183.99 tr_fall_ps 204.90 e_total_fJ 210.009 cin_fF 11.902}
        }
    }
    result_eval {
        sites       25
        cost        0.942543
        terms       {d_worst 0.92335 d_mean 0.93995 energy 1.00940 skew 1.01743 area 0.96154}
        post_layout {
            5fF {tpd_rise_ps 228.25 tpd_fall_ps 800.34 tr_rise_ps 75.75 tr_fall_ps 99.46 e_total_fJ 137.097 cin_fF 11.818}
            10fF {tpd_rise_ps 257.70 tpd_fall_ps 832.14 tr_rise_ps 102.54 tr_fall_ps 123.87 e_total_fJ 150.910 cin_fF 11.818}
            30fF {tpd_rise_ps 343.92 tpd_fall_ps 928.69 tr_rise_ps 188.24 tr_fall_ps 203.98 e_total_fJ 211.418 cin_fF 11.818}
        }
    }
    steps        {candidates 132 painted 0 cached 68 refused 65 failed 22 accepted 6}
    wall_s       0.2
    stopped      {budget of 68 evaluated points reached at level 0.20, pass 2, before wp4}
}
