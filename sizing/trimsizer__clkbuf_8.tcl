# Sizing of trimsizer__clkbuf_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_8
    params       {wn1 0.84 wp1 2.21 nf1 2 wn2 4.76 wp2 8.72 nf2 8}
    seed         {wn1 1.1 wp1 2.2 nf1 2 wn2 4.4 wp2 8.8 nf2 8}
    bound_sites  12
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 4.939
    loop {
        weights     {d_worst 0.35 d_mean 0.25 skew 0.25 energy 0.10 area 0.05}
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
        cost        0.801106
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.20442 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 84.76 tpd_fall_ps 105.07 tr_rise_ps 26.05 tr_fall_ps 23.47 e_total_fJ 116.696 cin_fF 4.939}
            10fF {tpd_rise_ps 90.96 tpd_fall_ps 110.65 tr_rise_ps 31.95 tr_fall_ps 27.68 e_total_fJ 132.954 cin_fF 4.939}
            120fF {tpd_rise_ps 183.01 tpd_fall_ps 182.58 tr_rise_ps 153.37 tr_fall_ps 101.94 e_total_fJ 494.686 cin_fF 4.939}
        }
    }
    result_eval {
        sites       12
        cost        0.773295
        terms       {d_worst 0.98644 d_mean 1.07035 energy 1.01998 skew 0.03383 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 99.78 tpd_fall_ps 103.72 tr_rise_ps 29.19 tr_fall_ps 23.23 e_total_fJ 119.340 cin_fF 4.575}
            10fF {tpd_rise_ps 106.40 tpd_fall_ps 109.08 tr_rise_ps 35.32 tr_fall_ps 27.22 e_total_fJ 135.299 cin_fF 4.575}
            120fF {tpd_rise_ps 201.94 tpd_fall_ps 177.87 tr_rise_ps 156.82 tr_fall_ps 97.28 e_total_fJ 496.090 cin_fF 4.575}
        }
    }
    steps        {candidates 117 painted 44 cached 12 refused 62 failed 0 accepted 9}
    wall_s       74.1
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
