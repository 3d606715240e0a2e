# Sizing of trimsizer__lsnres_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsnres_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsnres_4
    params       {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 3 nfp3 1 wn3 1.95 wp3 0.45 lp3 0.18 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 3 nfp4 3 wn4 1.95 wp4 1.26 lp4 0.15 fp4 pfet_01v8 fn4 nfet_01v8_lvt nfr3 1 wr3 0.42 lr3 0.15 fr3 nfet_01v8_lvt wb3 0.42 nfr4 1 wr4 0.42 lr4 0.35 fr4 nfet_01v8 wb4 0.42 wno 2.04 wpo 4 nfo 4}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 3 nfp3 1 wn3 1.95 wp3 0.56 lp3 0.15 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 3 nfp4 1 wn4 1.95 wp4 0.56 lp4 0.15 fp4 pfet_01v8 fn4 nfet_01v8_lvt nfr3 1 wr3 0.42 lr3 0.15 fr3 nfet_01v8_lvt wb3 0.42 nfr4 1 wr4 0.42 lr4 0.15 fr4 nfet_01v8_lvt wb4 0.42 wno 2.56 wpo 4 nfo 4}
    bound_sites  24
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
        budget      75
    }
    seed_eval {
        sites       24
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.48459 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 525.10 tpd_fall_ps 869.47 tr_rise_ps 71.69 tr_fall_ps 54.63 e_total_fJ 186.635 cin_fF 9.378}
            10fF {tpd_rise_ps 543.29 tpd_fall_ps 882.22 tr_rise_ps 88.50 tr_fall_ps 62.48 e_total_fJ 199.552 cin_fF 9.378}
            60fF {tpd_rise_ps 664.88 tpd_fall_ps 961.74 tr_rise_ps 204.12 tr_fall_ps 120.23 e_total_fJ 353.821 cin_fF 9.378}
        }
    }
    result_eval {
        sites       24
        cost        0.883476
        terms       {d_worst 0.78451 d_mean 0.96976 energy 0.92525 skew 0.00968 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 677.57 tpd_fall_ps 674.56 tr_rise_ps 72.18 tr_fall_ps 37.33 e_total_fJ 171.498 cin_fF 9.372}
            10fF {tpd_rise_ps 696.65 tpd_fall_ps 686.02 tr_rise_ps 89.31 tr_fall_ps 45.36 e_total_fJ 185.822 cin_fF 9.372}
            60fF {tpd_rise_ps 822.18 tpd_fall_ps 758.90 tr_rise_ps 207.71 tr_fall_ps 111.42 e_total_fJ 344.276 cin_fF 9.372}
        }
    }
    steps        {candidates 142 painted 0 cached 75 refused 68 failed 13 accepted 9}
    wall_s       0.3
    stopped      {budget of 75 evaluated points reached at level 0.20, pass 3, before nfi}
}
