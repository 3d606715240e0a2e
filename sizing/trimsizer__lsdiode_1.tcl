# Sizing of trimsizer__lsdiode_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdiode_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdiode_1
    params       {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nfd3 1 wd3 0.43 ld3 0.5 fd3 pfet_01v8_lvt nf3 4 nfp3 1 wn3 2.08 wp3 0.42 lp3 0.35 fp3 pfet_01v8_lvt fn3 nfet_01v8_lvt nfd4 1 wd4 1.1 ld4 0.35 fd4 pfet_01v8_lvt nf4 4 nfp4 2 wn4 2.6 wp4 0.84 lp4 0.35 fp4 pfet_01v8_lvt fn4 nfet_01v8_lvt nfo 1 wno 0.73 wpo 1}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nfd3 1 wd3 0.84 ld3 0.35 fd3 pfet_01v8_lvt nf3 4 nfp3 1 wn3 2.6 wp3 0.42 lp3 0.35 fp3 pfet_01v8_lvt fn3 nfet_01v8_lvt nfd4 1 wd4 1.1 ld4 0.35 fd4 pfet_01v8_lvt nf4 4 nfp4 2 wn4 2.6 wp4 0.84 lp4 0.35 fp4 pfet_01v8_lvt fn4 nfet_01v8_lvt nfo 1 wno 0.73 wpo 1}
    bound_sites  22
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
        budget      115
    }
    seed_eval {
        sites       22
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.09279 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 242.44 tpd_fall_ps 870.26 tr_rise_ps 93.63 tr_fall_ps 126.81 e_total_fJ 100.997 cin_fF 10.586}
            10fF {tpd_rise_ps 282.67 tpd_fall_ps 919.89 tr_rise_ps 133.05 tr_fall_ps 166.20 e_total_fJ 115.864 cin_fF 10.586}
            15fF {tpd_rise_ps 317.27 tpd_fall_ps 962.33 tr_rise_ps 173.24 tr_fall_ps 201.53 e_total_fJ 131.283 cin_fF 10.586}
        }
    }
    result_eval {
        sites       22
        cost        0.970536
        terms       {d_worst 0.95626 d_mean 0.96701 energy 1.01470 skew 1.02350 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 242.99 tpd_fall_ps 831.18 tr_rise_ps 94.97 tr_fall_ps 125.85 e_total_fJ 102.581 cin_fF 10.598}
            10fF {tpd_rise_ps 284.03 tpd_fall_ps 880.68 tr_rise_ps 134.99 tr_fall_ps 165.31 e_total_fJ 117.468 cin_fF 10.598}
            15fF {tpd_rise_ps 319.26 tpd_fall_ps 923.04 tr_rise_ps 175.66 tr_fall_ps 200.72 e_total_fJ 132.901 cin_fF 10.598}
        }
    }
    steps        {candidates 216 painted 0 cached 115 refused 102 failed 39 accepted 5}
    wall_s       0.2
    stopped      {budget of 115 evaluated points reached at level 0.05, pass 1, before ld3}
}
