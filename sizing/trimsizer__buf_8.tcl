# Sizing of trimsizer__buf_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_8
    params       {wn1 1.46 wp1 2.21 nf1 2 wn2 4.72 wp2 7.68 nf2 8}
    seed         {wn1 1.28 wp1 2 nf1 2 wn2 5.12 wp2 8 nf2 8}
    bound_sites  12
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 8.590
    loop {
        weights     {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        cin_rule    {row: max(sky130hs peer's pin A capacitance at tt_025C_1v80, seed's); ls: none}
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
    }
    seed_eval {
        sites       12
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.29203 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 71.51 tpd_fall_ps 96.79 tr_rise_ps 18.99 tr_fall_ps 19.07 e_total_fJ 118.538 cin_fF 4.929}
            10fF {tpd_rise_ps 76.24 tpd_fall_ps 101.48 tr_rise_ps 23.55 tr_fall_ps 22.33 e_total_fJ 134.865 cin_fF 4.929}
            120fF {tpd_rise_ps 155.81 tpd_fall_ps 157.88 tr_rise_ps 131.75 tr_fall_ps 71.44 e_total_fJ 498.586 cin_fF 4.929}
        }
    }
    result_eval {
        sites       12
        cost        0.936863
        terms       {d_worst 0.93030 d_mean 0.92293 energy 0.96003 skew 0.28641 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 65.12 tpd_fall_ps 89.86 tr_rise_ps 17.53 tr_fall_ps 17.60 e_total_fJ 113.297 cin_fF 5.399}
            10fF {tpd_rise_ps 69.77 tpd_fall_ps 94.58 tr_rise_ps 22.26 tr_fall_ps 20.95 e_total_fJ 129.977 cin_fF 5.399}
            120fF {tpd_rise_ps 151.36 tpd_fall_ps 151.78 tr_rise_ps 135.62 tr_fall_ps 73.46 e_total_fJ 494.116 cin_fF 5.399}
        }
    }
    steps        {candidates 616 painted 224 cached 346 refused 47 failed 0 accepted 21}
    wall_s       497.1
}
