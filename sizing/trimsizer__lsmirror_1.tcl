# Sizing of trimsizer__lsmirror_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsmirror_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsmirror_1
    params       {nfpass 4 wpass 2.6 lpass 0.5 fpass nfet_01v8_lvt nf3 1 w3 0.42 l3 0.35 f3 pfet_01v8_lvt nf2 1 w2 0.84 l2 0.35 f2 pfet_01v8_lvt nf1 4 wn1 1.7 ln1 0.5 fn1 nfet_01v8_lvt nfp1 1 wp1 0.42 lp1 0.35 fp1 pfet_01v8_lvt wnb 0.42 wpb 0.42 lpb 0.15 fpb pfet_01v8 nfo 1 wno 0.64 wpo 1}
    seed         {nfpass 4 wpass 2.6 lpass 0.5 fpass nfet_01v8_lvt nf3 1 w3 0.42 l3 0.35 f3 pfet_01v8_lvt nf2 1 w2 0.84 l2 0.35 f2 pfet_01v8_lvt nf1 4 wn1 2.6 ln1 0.5 fn1 nfet_01v8_lvt nfp1 1 wp1 0.42 lp1 0.35 fp1 pfet_01v8_lvt wnb 0.42 wpb 0.42 lpb 0.15 fpb pfet_01v8 nfo 1 wno 0.64 wpo 1}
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
        vddl_min    0.5
        cost_corner tt_025C_1v80_vmin
        budget      100
    }
    seed_eval {
        sites       22
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.63580 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 5752.58 tpd_fall_ps 11140.83 tr_rise_ps 127.10 tr_fall_ps 112.11 e_total_fJ 153.338 cin_fF 33.348}
            10fF {tpd_rise_ps 5801.21 tpd_fall_ps 11182.60 tr_rise_ps 166.98 tr_fall_ps 137.67 e_total_fJ 168.150 cin_fF 33.348}
            15fF {tpd_rise_ps 5840.96 tpd_fall_ps 11216.53 tr_rise_ps 203.85 tr_fall_ps 159.53 e_total_fJ 183.746 cin_fF 33.348}
        }
    }
    result_eval {
        sites       22
        cost        0.956709
        terms       {d_worst 0.94231 d_mean 0.95667 energy 0.98197 skew 0.57040 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 5661.82 tpd_fall_ps 10497.39 tr_rise_ps 130.81 tr_fall_ps 110.31 e_total_fJ 150.439 cin_fF 29.635}
            10fF {tpd_rise_ps 5711.96 tpd_fall_ps 10538.13 tr_rise_ps 172.21 tr_fall_ps 136.86 e_total_fJ 165.253 cin_fF 29.635}
            15fF {tpd_rise_ps 5752.93 tpd_fall_ps 10571.62 tr_rise_ps 209.23 tr_fall_ps 158.22 e_total_fJ 180.842 cin_fF 29.635}
        }
    }
    steps        {candidates 182 painted 0 cached 100 refused 83 failed 19 accepted 3}
    wall_s       0.3
    stopped      {budget of 100 evaluated points reached at level 0.10, pass 2, before f3}
}
