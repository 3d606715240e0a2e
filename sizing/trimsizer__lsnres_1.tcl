# Sizing of trimsizer__lsnres_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsnres_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsnres_1
    params       {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 2 nfp3 1 wn3 1.3 wp3 0.42 lp3 0.15 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 2 nfp4 2 wn4 1.3 wp4 1.01 lp4 0.15 fp4 pfet_01v8 fn4 nfet_01v8_lvt nfr3 1 wr3 0.42 lr3 0.18 fr3 nfet_01v8_lvt wb3 0.42 nfr4 1 wr4 0.42 lr4 0.5 fr4 nfet_01v8 wb4 0.42 wno 0.585 wpo 1 nfo 1}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 2 nfp3 1 wn3 1.3 wp3 0.42 lp3 0.15 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 2 nfp4 1 wn4 1.3 wp4 0.42 lp4 0.15 fp4 pfet_01v8 fn4 nfet_01v8_lvt nfr3 1 wr3 0.42 lr3 0.15 fr3 nfet_01v8_lvt wb3 0.42 nfr4 1 wr4 0.42 lr4 0.15 fr4 nfet_01v8_lvt wb4 0.42 wno 0.73 wpo 1 nfo 1}
    bound_sites  19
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
        budget      120
    }
    seed_eval {
        sites       19
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.33457 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 634.91 tpd_fall_ps 907.54 tr_rise_ps 107.88 tr_fall_ps 63.62 e_total_fJ 130.078 cin_fF 8.170}
            10fF {tpd_rise_ps 678.89 tpd_fall_ps 934.13 tr_rise_ps 147.81 tr_fall_ps 81.30 e_total_fJ 145.687 cin_fF 8.170}
            15fF {tpd_rise_ps 715.67 tpd_fall_ps 955.80 tr_rise_ps 185.59 tr_fall_ps 97.66 e_total_fJ 161.589 cin_fF 8.170}
        }
    }
    result_eval {
        sites       19
        cost        0.827639
        terms       {d_worst 0.74683 d_mean 0.86583 energy 0.90436 skew 0.01187 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 657.69 tpd_fall_ps 672.02 tr_rise_ps 106.07 tr_fall_ps 61.26 e_total_fJ 116.741 cin_fF 8.165}
            10fF {tpd_rise_ps 703.40 tpd_fall_ps 699.00 tr_rise_ps 148.39 tr_fall_ps 80.26 e_total_fJ 132.649 cin_fF 8.165}
            15fF {tpd_rise_ps 741.77 tpd_fall_ps 721.36 tr_rise_ps 187.88 tr_fall_ps 99.73 e_total_fJ 148.740 cin_fF 8.165}
        }
    }
    steps        {candidates 247 painted 0 cached 120 refused 128 failed 33 accepted 9}
    wall_s       0.4
    stopped      {budget of 120 evaluated points reached at level 0.10, pass 1, before wb4}
}
