# Sizing of trimsizer__buf_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_4
    params       {wn1 0.73 wp1 1.105 nf1 1 wn2 2.52 wp2 3.88 nf2 4 st1 0 st2 0}
    seed         {wn1 0.64 wp1 1 nf1 1 wn2 2.56 wp2 4 nf2 4 st1 0 st2 0}
    bound_sites  7
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 3.740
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
        sites       7
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.25921 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 84.16 tpd_fall_ps 111.35 tr_rise_ps 29.39 tr_fall_ps 25.74 e_total_fJ 68.796 cin_fF 2.642}
            10fF {tpd_rise_ps 93.95 tpd_fall_ps 119.80 tr_rise_ps 40.61 tr_fall_ps 32.08 e_total_fJ 85.400 cin_fF 2.642}
            60fF {tpd_rise_ps 176.27 tpd_fall_ps 173.98 tr_rise_ps 157.85 tr_fall_ps 82.88 e_total_fJ 249.754 cin_fF 2.642}
        }
    }
    result_eval {
        sites       7
        cost        0.952949
        terms       {d_worst 0.94160 d_mean 0.94251 energy 0.99460 skew 0.24226 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 79.18 tpd_fall_ps 104.74 tr_rise_ps 28.62 tr_fall_ps 24.29 e_total_fJ 68.314 cin_fF 2.867}
            10fF {tpd_rise_ps 88.90 tpd_fall_ps 112.91 tr_rise_ps 40.16 tr_fall_ps 30.50 e_total_fJ 85.049 cin_fF 2.867}
            60fF {tpd_rise_ps 172.54 tpd_fall_ps 165.72 tr_rise_ps 160.95 tr_fall_ps 81.51 e_total_fJ 249.407 cin_fF 2.867}
        }
    }
    steps        {candidates 118 painted 56 cached 15 refused 48 failed 0 accepted 16}
    wall_s       94.7
}
