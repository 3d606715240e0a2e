# Sizing of trimsizer__clkbuf_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_8
    params       {wn1 0.86 wp1 2.21 nf1 2 wn2 5.24 wp2 8.72 nf2 8 st1 0 st2 1}
    seed         {wn1 1.1 wp1 2.2 nf1 2 wn2 4.4 wp2 8.8 nf2 8 st1 0 st2 1}
    bound_sites  12
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 4.943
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
        cost        0.802508
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.21003 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 84.98 tpd_fall_ps 105.77 tr_rise_ps 25.44 tr_fall_ps 23.53 e_total_fJ 121.534 cin_fF 4.943}
            10fF {tpd_rise_ps 90.66 tpd_fall_ps 111.09 tr_rise_ps 30.88 tr_fall_ps 27.55 e_total_fJ 137.953 cin_fF 4.943}
            120fF {tpd_rise_ps 178.97 tpd_fall_ps 180.83 tr_rise_ps 147.86 tr_fall_ps 97.70 e_total_fJ 500.671 cin_fF 4.943}
        }
    }
    result_eval {
        sites       12
        cost        0.773040
        terms       {d_worst 0.98382 d_mean 1.08351 energy 1.06015 skew 0.00724 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 102.93 tpd_fall_ps 104.34 tr_rise_ps 29.84 tr_fall_ps 22.98 e_total_fJ 129.576 cin_fF 4.609}
            10fF {tpd_rise_ps 109.00 tpd_fall_ps 109.02 tr_rise_ps 35.50 tr_fall_ps 26.35 e_total_fJ 145.519 cin_fF 4.609}
            120fF {tpd_rise_ps 200.63 tpd_fall_ps 169.64 tr_rise_ps 152.10 tr_fall_ps 82.76 e_total_fJ 506.812 cin_fF 4.609}
        }
    }
    steps        {candidates 134 painted 58 cached 19 refused 58 failed 0 accepted 8}
    wall_s       173.3
}
