# Sizing of trimsizer__buf_16: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_16) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_16
    params       {wn1 3.93 wp1 6.63 nf1 6 wn2 9.44 wp2 15.52 nf2 16 st1 1 st2 1}
    seed         {wn1 2.56 wp1 4 nf1 4 wn2 10.24 wp2 16 nf2 16 st1 0 st2 1}
    bound_sites  22
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 16.250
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
        sites       21
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.31941 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 78.80 tpd_fall_ps 109.54 tr_rise_ps 22.60 tr_fall_ps 23.40 e_total_fJ 234.766 cin_fF 9.786}
            10fF {tpd_rise_ps 81.97 tpd_fall_ps 112.34 tr_rise_ps 25.66 tr_fall_ps 25.29 e_total_fJ 250.108 cin_fF 9.786}
            240fF {tpd_rise_ps 182.82 tpd_fall_ps 181.94 tr_rise_ps 165.82 tr_fall_ps 88.61 e_total_fJ 1002.901 cin_fF 9.786}
        }
    }
    result_eval {
        sites       22
        cost        0.820595
        terms       {d_worst 0.76460 d_mean 0.78633 energy 0.97919 skew 0.20075 area 1.04762}
        post_layout {
            5fF {tpd_rise_ps 64.16 tpd_fall_ps 83.50 tr_rise_ps 18.85 tr_fall_ps 17.55 e_total_fJ 229.064 cin_fF 16.243}
            10fF {tpd_rise_ps 67.08 tpd_fall_ps 86.15 tr_rise_ps 21.86 tr_fall_ps 19.49 e_total_fJ 245.719 cin_fF 16.243}
            240fF {tpd_rise_ps 166.82 tpd_fall_ps 153.02 tr_rise_ps 166.86 tr_fall_ps 90.89 e_total_fJ 1004.312 cin_fF 16.243}
        }
    }
    steps        {candidates 804 painted 496 cached 221 refused 88 failed 0 accepted 34}
    wall_s       1947.9
}
