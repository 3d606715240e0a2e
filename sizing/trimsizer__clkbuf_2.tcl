# Sizing of trimsizer__clkbuf_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_2
    params       {wn1 0.42 wp1 1.065 nf1 1 wn2 1.03 wp2 2.14 nf2 2 st1 0 st2 0}
    seed         {wn1 0.42 wp1 0.84 nf1 1 wn2 1.1 wp2 2.2 nf2 2 st1 0 st2 0}
    bound_sites  5
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 2.380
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
        sites       5
        cost        0.780751
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.12301 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 83.92 tpd_fall_ps 97.19 tr_rise_ps 34.69 tr_fall_ps 27.72 e_total_fJ 43.999 cin_fF 2.159}
            10fF {tpd_rise_ps 99.28 tpd_fall_ps 110.02 tr_rise_ps 54.43 tr_fall_ps 39.71 e_total_fJ 60.765 cin_fF 2.159}
            30fF {tpd_rise_ps 155.96 tpd_fall_ps 151.01 tr_rise_ps 136.69 tr_fall_ps 86.21 e_total_fJ 126.443 cin_fF 2.159}
        }
    }
    result_eval {
        sites       5
        cost        0.708907
        terms       {d_worst 0.90544 d_mean 0.95287 energy 0.99654 skew 0.01651 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 84.60 tpd_fall_ps 87.33 tr_rise_ps 35.11 tr_fall_ps 26.07 e_total_fJ 43.820 cin_fF 2.379}
            10fF {tpd_rise_ps 100.29 tpd_fall_ps 99.79 tr_rise_ps 55.38 tr_fall_ps 38.60 e_total_fJ 60.581 cin_fF 2.379}
            30fF {tpd_rise_ps 158.34 tpd_fall_ps 141.38 tr_rise_ps 139.85 tr_fall_ps 88.59 e_total_fJ 126.180 cin_fF 2.379}
        }
    }
    steps        {candidates 150 painted 72 cached 22 refused 57 failed 0 accepted 14}
    wall_s       93.6
}
