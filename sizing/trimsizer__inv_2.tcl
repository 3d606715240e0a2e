# Sizing of trimsizer__inv_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_2
    params       {wn1 1.46 wp1 2.21 nf1 2}
    seed         {wn1 1.28 wp1 2 nf1 2}
    bound_sites  3
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 5.410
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
        sites       3
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.47090 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 42.92 tpd_fall_ps 26.06 tr_rise_ps 31.55 tr_fall_ps 19.69 e_total_fJ 24.407 cin_fF 4.861}
            10fF {tpd_rise_ps 56.79 tpd_fall_ps 35.65 tr_rise_ps 49.24 tr_fall_ps 26.44 e_total_fJ 41.121 cin_fF 4.861}
            30fF {tpd_rise_ps 112.49 tpd_fall_ps 64.26 tr_rise_ps 129.99 tr_fall_ps 58.44 e_total_fJ 106.943 cin_fF 4.861}
        }
    }
    result_eval {
        sites       3
        cost        0.965557
        terms       {d_worst 0.95837 d_mean 0.94705 energy 1.02355 skew 0.47393 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 41.53 tpd_fall_ps 24.21 tr_rise_ps 29.86 tr_fall_ps 18.61 e_total_fJ 25.169 cin_fF 5.335}
            10fF {tpd_rise_ps 54.03 tpd_fall_ps 33.10 tr_rise_ps 45.43 tr_fall_ps 24.70 e_total_fJ 41.901 cin_fF 5.335}
            30fF {tpd_rise_ps 104.27 tpd_fall_ps 58.55 tr_rise_ps 117.71 tr_fall_ps 51.57 e_total_fJ 107.829 cin_fF 5.335}
        }
    }
    steps        {candidates 44 painted 20 cached 1 refused 24 failed 0 accepted 8}
    wall_s       17.0
}
