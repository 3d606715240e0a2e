# Sizing of trimsizer__clkbuf_16: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_16) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_16
    params       {wn1 1.68 wp1 4.42 nf1 4 wn2 8.8 wp2 17.28 nf2 16 st1 1 st2 1}
    seed         {wn1 2.2 wp1 4.4 nf1 4 wn2 8.8 wp2 17.6 nf2 16 st1 0 st2 1}
    bound_sites  21
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 9.639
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
        cost        0.807287
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.22915 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 84.28 tpd_fall_ps 106.64 tr_rise_ps 23.24 tr_fall_ps 22.64 e_total_fJ 228.600 cin_fF 9.639}
            10fF {tpd_rise_ps 87.55 tpd_fall_ps 109.67 tr_rise_ps 26.21 tr_fall_ps 24.83 e_total_fJ 244.150 cin_fF 9.639}
            240fF {tpd_rise_ps 183.49 tpd_fall_ps 186.30 tr_rise_ps 152.04 tr_fall_ps 101.17 e_total_fJ 1000.716 cin_fF 9.639}
        }
    }
    result_eval {
        sites       21
        cost        0.769544
        terms       {d_worst 0.97123 d_mean 1.04612 energy 0.99892 skew 0.07277 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 96.21 tpd_fall_ps 103.53 tr_rise_ps 26.14 tr_fall_ps 22.41 e_total_fJ 228.460 cin_fF 9.565}
            10fF {tpd_rise_ps 99.75 tpd_fall_ps 106.55 tr_rise_ps 29.31 tr_fall_ps 24.59 e_total_fJ 243.781 cin_fF 9.565}
            240fF {tpd_rise_ps 200.19 tpd_fall_ps 182.89 tr_rise_ps 156.29 tr_fall_ps 100.86 e_total_fJ 998.186 cin_fF 9.565}
        }
    }
    steps        {candidates 397 painted 244 cached 88 refused 66 failed 0 accepted 8}
    wall_s       1282.0
}
