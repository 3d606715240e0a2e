# Sizing of trimsizer__buf_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_4
    params       {wn1 0.73 wp1 1.105 nf1 1 wn2 2.36 wp2 3.84 nf2 4}
    seed         {wn1 0.64 wp1 1 nf1 1 wn2 2.56 wp2 4 nf2 4}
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.27139 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 78.39 tpd_fall_ps 104.56 tr_rise_ps 23.96 tr_fall_ps 22.87 e_total_fJ 69.184 cin_fF 2.591}
            10fF {tpd_rise_ps 86.82 tpd_fall_ps 112.53 tr_rise_ps 33.10 tr_fall_ps 28.60 e_total_fJ 85.804 cin_fF 2.591}
            60fF {tpd_rise_ps 158.22 tpd_fall_ps 162.04 tr_rise_ps 131.83 tr_fall_ps 72.36 e_total_fJ 250.950 cin_fF 2.591}
        }
    }
    result_eval {
        sites       7
        cost        0.942950
        terms       {d_worst 0.93593 d_mean 0.92915 energy 0.97152 skew 0.26756 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 71.83 tpd_fall_ps 97.60 tr_rise_ps 22.65 tr_fall_ps 21.54 e_total_fJ 66.871 cin_fF 2.818}
            10fF {tpd_rise_ps 80.21 tpd_fall_ps 105.58 tr_rise_ps 32.23 tr_fall_ps 27.41 e_total_fJ 83.702 cin_fF 2.818}
            60fF {tpd_rise_ps 153.61 tpd_fall_ps 155.88 tr_rise_ps 135.70 tr_fall_ps 74.33 e_total_fJ 248.892 cin_fF 2.818}
        }
    }
    steps        {candidates 109 painted 56 cached 12 refused 42 failed 0 accepted 21}
    wall_s       62.4
}
