# Sizing of trimsizer__lsdcvslv_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvslv_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdcvslv_4
    params       {nfi 2 wni 0.84 wpi 2.21 lpi 0.35 fpi pfet_01v8_lvt nf3 4 nfp3 1 wn3 2.6 wp3 0.42 lp3 1 fp3 pfet_01v8_hvt fn3 nfet_01v8_lvt nf4 4 nfp4 1 wn4 2.6 wp4 0.565 lp4 1 fp4 pfet_01v8 fn4 nfet_01v8_lvt wno 1.68 wpo 3.88 nfo 4}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 4 nfp3 1 wn3 2.6 wp3 0.42 lp3 1 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 4 nfp4 1 wn4 2.6 wp4 0.42 lp4 1 fp4 pfet_01v8 fn4 nfet_01v8_lvt wno 2.6 wpo 4 nfo 4}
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
    }
    seed_eval {
        sites       22
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.52014 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 251.54 tpd_fall_ps 1899.85 tr_rise_ps 66.18 tr_fall_ps 197.01 e_total_fJ 218.583 cin_fF 10.447}
            10fF {tpd_rise_ps 269.77 tpd_fall_ps 1924.34 tr_rise_ps 82.91 tr_fall_ps 210.33 e_total_fJ 228.885 cin_fF 10.447}
            60fF {tpd_rise_ps 389.76 tpd_fall_ps 2085.65 tr_rise_ps 197.43 tr_fall_ps 308.10 e_total_fJ 360.186 cin_fF 10.447}
        }
    }
    result_eval {
        sites       22
        cost        0.865814
        terms       {d_worst 0.85551 d_mean 0.86535 energy 0.81636 skew 1.28082 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 234.52 tpd_fall_ps 1621.71 tr_rise_ps 64.62 tr_fall_ps 145.00 e_total_fJ 177.012 cin_fF 10.456}
            10fF {tpd_rise_ps 254.22 tpd_fall_ps 1649.92 tr_rise_ps 81.96 tr_fall_ps 163.00 e_total_fJ 188.282 cin_fF 10.456}
            60fF {tpd_rise_ps 379.48 tpd_fall_ps 1829.18 tr_rise_ps 199.90 tr_fall_ps 285.95 e_total_fJ 331.893 cin_fF 10.456}
        }
    }
    steps        {candidates 369 painted 144 cached 41 refused 185 failed 78 accepted 16}
    wall_s       6338.5
}
