# Sizing of trimsizer__buf_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_2
    params       {wn1 0.675 wp1 1.09 nf1 1 wn2 1.43 wp2 1.93 nf2 2}
    seed         {wn1 0.42 wp1 0.63 nf1 1 wn2 1.28 wp2 2 nf2 2}
    bound_sites  5
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 2.730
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
        sites       5
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.19909 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 81.48 tpd_fall_ps 102.65 tr_rise_ps 32.07 tr_fall_ps 26.00 e_total_fJ 44.508 cin_fF 1.888}
            10fF {tpd_rise_ps 96.39 tpd_fall_ps 114.55 tr_rise_ps 51.20 tr_fall_ps 35.52 e_total_fJ 61.285 cin_fF 1.888}
            30fF {tpd_rise_ps 152.63 tpd_fall_ps 149.90 tr_rise_ps 131.48 tr_fall_ps 69.64 e_total_fJ 127.191 cin_fF 1.888}
        }
    }
    result_eval {
        sites       5
        cost        0.835004
        terms       {d_worst 0.76874 d_mean 0.80921 energy 1.04875 skew 0.07210 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 68.92 tpd_fall_ps 78.82 tr_rise_ps 30.73 tr_fall_ps 19.71 e_total_fJ 47.042 cin_fF 2.728}
            10fF {tpd_rise_ps 83.81 tpd_fall_ps 88.15 tr_rise_ps 51.20 tr_fall_ps 27.72 e_total_fJ 63.909 cin_fF 2.728}
            30fF {tpd_rise_ps 141.69 tpd_fall_ps 117.09 tr_rise_ps 135.16 tr_fall_ps 57.90 e_total_fJ 129.832 cin_fF 2.728}
        }
    }
    steps        {candidates 96 painted 57 cached 6 refused 34 failed 0 accepted 19}
    wall_s       52.6
}
