# Sizing of trimsizer__clkbuf_16: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_16) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_16
    params       {wn1 1.68 wp1 4.42 nf1 4 wn2 9.68 wp2 17.44 nf2 16}
    seed         {wn1 2.2 wp1 4.4 nf1 4 wn2 8.8 wp2 17.6 nf2 16}
    bound_sites  21
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 9.635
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
        sites       21
        cost        0.795108
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.18043 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 94.96 tpd_fall_ps 114.40 tr_rise_ps 30.55 tr_fall_ps 27.81 e_total_fJ 235.951 cin_fF 9.635}
            10fF {tpd_rise_ps 99.10 tpd_fall_ps 118.15 tr_rise_ps 34.14 tr_fall_ps 30.21 e_total_fJ 249.248 cin_fF 9.635}
            240fF {tpd_rise_ps 216.71 tpd_fall_ps 209.80 tr_rise_ps 186.73 tr_fall_ps 129.90 e_total_fJ 981.757 cin_fF 9.635}
        }
    }
    result_eval {
        sites       21
        cost        0.771881
        terms       {d_worst 0.98650 d_mean 1.05948 energy 1.03726 skew 0.03203 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 109.16 tpd_fall_ps 112.90 tr_rise_ps 33.31 tr_fall_ps 28.05 e_total_fJ 245.212 cin_fF 8.899}
            10fF {tpd_rise_ps 113.42 tpd_fall_ps 116.51 tr_rise_ps 37.00 tr_fall_ps 30.28 e_total_fJ 258.065 cin_fF 8.899}
            240fF {tpd_rise_ps 234.69 tpd_fall_ps 204.38 tr_rise_ps 190.70 tr_fall_ps 124.58 e_total_fJ 985.045 cin_fF 8.899}
        }
    }
    steps        {candidates 422 painted 235 cached 128 refused 60 failed 0 accepted 6}
    wall_s       943.7
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
