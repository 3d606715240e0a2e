# Sizing of trimsizer__lsnres_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsnres_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsnres_2
    params       {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 3 nfp3 1 wn3 1.8 wp3 0.5 lp3 0.15 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 3 nfp4 3 wn4 1.8 wp4 1.515 lp4 0.15 fp4 pfet_01v8 fn4 nfet_01v8_lvt nfr3 1 wr3 0.42 lr3 0.15 fr3 nfet_01v8_lvt wb3 0.42 nfr4 1 wr4 0.42 lr4 0.18 fr4 nfet_01v8 wb4 0.42 wno 1.04 wpo 2 nfo 2}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 3 nfp3 1 wn3 1.8 wp3 0.5 lp3 0.15 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 3 nfp4 1 wn4 1.8 wp4 0.5 lp4 0.15 fp4 pfet_01v8 fn4 nfet_01v8_lvt nfr3 1 wr3 0.42 lr3 0.15 fr3 nfet_01v8_lvt wb3 0.42 nfr4 1 wr4 0.42 lr4 0.15 fr4 nfet_01v8_lvt wb4 0.42 wno 1.3 wpo 2 nfo 2}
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
        budget      85
    }
    seed_eval {
        sites       22
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.45378 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 517.68 tpd_fall_ps 834.58 tr_rise_ps 77.89 tr_fall_ps 53.49 e_total_fJ 145.752 cin_fF 9.118}
            10fF {tpd_rise_ps 546.11 tpd_fall_ps 853.61 tr_rise_ps 103.56 tr_fall_ps 65.68 e_total_fJ 160.660 cin_fF 9.118}
            30fF {tpd_rise_ps 628.83 tpd_fall_ps 906.94 tr_rise_ps 186.02 tr_fall_ps 105.64 e_total_fJ 223.937 cin_fF 9.118}
        }
    }
    result_eval {
        sites       22
        cost        0.862113
        terms       {d_worst 0.75887 d_mean 0.92672 energy 0.96892 skew 0.00867 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 625.32 tpd_fall_ps 626.41 tr_rise_ps 76.80 tr_fall_ps 43.53 e_total_fJ 140.652 cin_fF 9.107}
            10fF {tpd_rise_ps 654.70 tpd_fall_ps 643.87 tr_rise_ps 103.04 tr_fall_ps 55.40 e_total_fJ 156.236 cin_fF 9.107}
            30fF {tpd_rise_ps 739.45 tpd_fall_ps 694.00 tr_rise_ps 186.33 tr_fall_ps 101.48 e_total_fJ 220.497 cin_fF 9.107}
        }
    }
    steps        {candidates 177 painted 0 cached 85 refused 93 failed 20 accepted 9}
    wall_s       0.4
    stopped      {budget of 85 evaluated points reached at level 0.20, pass 3, before fp4}
}
