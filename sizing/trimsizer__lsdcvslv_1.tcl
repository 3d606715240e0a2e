# Sizing of trimsizer__lsdcvslv_1: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvslv_1) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdcvslv_1
    params       {nfi 2 wni 0.84 wpi 2.21 lpi 0.35 fpi pfet_01v8_lvt nf3 4 nfp3 1 wn3 2.56 wp3 0.42 lp3 1 fp3 pfet_01v8_hvt fn3 nfet_01v8_lvt nf4 4 nfp4 1 wn4 2.6 wp4 0.56 lp4 1 fp4 pfet_01v8 fn4 nfet_01v8_lvt wno 0.73 wpo 0.99 nfo 1}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 4 nfp3 1 wn3 2.6 wp3 0.42 lp3 1 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 4 nfp4 1 wn4 2.6 wp4 0.42 lp4 1 fp4 pfet_01v8 fn4 nfet_01v8_lvt wno 0.73 wpo 1 nfo 1}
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
    }
    seed_eval {
        sites       19
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.44791 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 216.65 tpd_fall_ps 1449.55 tr_rise_ps 87.70 tr_fall_ps 140.04 e_total_fJ 111.214 cin_fF 10.448}
            10fF {tpd_rise_ps 255.36 tpd_fall_ps 1498.22 tr_rise_ps 127.67 tr_fall_ps 169.49 e_total_fJ 125.855 cin_fF 10.448}
            15fF {tpd_rise_ps 289.29 tpd_fall_ps 1537.72 tr_rise_ps 168.77 tr_fall_ps 194.18 e_total_fJ 141.211 cin_fF 10.448}
        }
    }
    result_eval {
        sites       19
        cost        0.927795
        terms       {d_worst 0.89675 d_mean 0.91593 energy 1.03069 skew 1.26004 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 224.40 tpd_fall_ps 1299.69 tr_rise_ps 90.57 tr_fall_ps 120.51 e_total_fJ 114.681 cin_fF 10.455}
            10fF {tpd_rise_ps 264.47 tpd_fall_ps 1343.72 tr_rise_ps 131.61 tr_fall_ps 147.67 e_total_fJ 129.664 cin_fF 10.455}
            15fF {tpd_rise_ps 299.46 tpd_fall_ps 1379.47 tr_rise_ps 173.37 tr_fall_ps 170.78 e_total_fJ 145.286 cin_fF 10.455}
        }
    }
    steps        {candidates 311 painted 111 cached 41 refused 160 failed 68 accepted 9}
    wall_s       3062.2
}
