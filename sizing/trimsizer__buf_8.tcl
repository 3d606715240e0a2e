# Sizing of trimsizer__buf_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_8
    params       {wn1 1.46 wp1 2.21 nf1 2 wn2 5.04 wp2 7.76 nf2 8 st1 1 st2 1}
    seed         {wn1 1.28 wp1 2 nf1 2 wn2 5.12 wp2 8 nf2 8 st1 0 st2 1}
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.29554 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 79.68 tpd_fall_ps 108.58 tr_rise_ps 25.03 tr_fall_ps 23.90 e_total_fJ 124.174 cin_fF 5.022}
            10fF {tpd_rise_ps 85.24 tpd_fall_ps 113.52 tr_rise_ps 30.85 tr_fall_ps 27.42 e_total_fJ 140.344 cin_fF 5.022}
            120fF {tpd_rise_ps 178.99 tpd_fall_ps 176.92 tr_rise_ps 161.88 tr_fall_ps 85.61 e_total_fJ 501.910 cin_fF 5.022}
        }
    }
    result_eval {
        sites       12
        cost        0.947975
        terms       {d_worst 0.93599 d_mean 0.93637 energy 0.99208 skew 0.27588 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 74.52 tpd_fall_ps 101.55 tr_rise_ps 24.10 tr_fall_ps 22.36 e_total_fJ 122.992 cin_fF 5.878}
            10fF {tpd_rise_ps 79.99 tpd_fall_ps 106.34 tr_rise_ps 30.05 tr_fall_ps 25.81 e_total_fJ 139.431 cin_fF 5.878}
            120fF {tpd_rise_ps 174.98 tpd_fall_ps 168.02 tr_rise_ps 164.95 tr_fall_ps 84.04 e_total_fJ 501.320 cin_fF 5.878}
        }
    }
    steps        {candidates 124 painted 60 cached 11 refused 54 failed 0 accepted 17}
    wall_s       179.8
}
