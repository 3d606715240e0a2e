# Sizing of trimsizer__lsdcvslv_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lsdcvslv_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lsdcvslv_2
    params       {nfi 2 wni 0.84 wpi 2.21 lpi 0.35 fpi pfet_01v8_lvt nf3 4 nfp3 1 wn3 2.56 wp3 0.42 lp3 1 fp3 pfet_01v8_hvt fn3 nfet_01v8_lvt nf4 4 nfp4 1 wn4 2.58 wp4 0.56 lp4 1 fp4 pfet_01v8 fn4 nfet_01v8_lvt wno 0.89 wpo 1.94 nfo 2}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 4 nfp3 1 wn3 2.6 wp3 0.42 lp3 1 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 4 nfp4 1 wn4 2.6 wp4 0.42 lp4 1 fp4 pfet_01v8 fn4 nfet_01v8_lvt wno 1.3 wpo 2 nfo 2}
    bound_sites  20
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
        sites       20
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.50323 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 213.60 tpd_fall_ps 1582.84 tr_rise_ps 69.16 tr_fall_ps 147.74 e_total_fJ 137.061 cin_fF 10.448}
            10fF {tpd_rise_ps 240.52 tpd_fall_ps 1619.64 tr_rise_ps 93.52 tr_fall_ps 169.96 e_total_fJ 149.748 cin_fF 10.448}
            30fF {tpd_rise_ps 319.56 tpd_fall_ps 1723.91 tr_rise_ps 176.49 tr_fall_ps 234.84 e_total_fJ 207.511 cin_fF 10.448}
        }
    }
    result_eval {
        sites       20
        cost        0.908336
        terms       {d_worst 0.88922 d_mean 0.90163 energy 0.93845 skew 1.31188 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 210.36 tpd_fall_ps 1403.90 tr_rise_ps 69.60 tr_fall_ps 123.45 e_total_fJ 127.720 cin_fF 10.425}
            10fF {tpd_rise_ps 238.85 tpd_fall_ps 1443.81 tr_rise_ps 94.86 tr_fall_ps 149.71 e_total_fJ 141.437 cin_fF 10.425}
            30fF {tpd_rise_ps 321.55 tpd_fall_ps 1557.11 tr_rise_ps 181.09 tr_fall_ps 229.28 e_total_fJ 202.868 cin_fF 10.425}
        }
    }
    steps        {candidates 370 painted 147 cached 43 refused 181 failed 70 accepted 17}
    wall_s       5589.6
}
