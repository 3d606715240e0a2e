# Sizing of trimsizer__clkinv_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkinv_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkinv_8
    params       {wn1 3.3 wp1 11.82 nf1 12 nfn1 6}
    seed         {wn1 3.4 wp1 8.84 nf1 8 nfn1 8}
    bound_sites  13
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 24.540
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
        sites       9
        cost        0.798115
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.19246 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 26.83 tpd_fall_ps 21.80 tr_rise_ps 19.72 tr_fall_ps 15.07 e_total_fJ 43.992 cin_fF 17.303}
            10fF {tpd_rise_ps 31.91 tpd_fall_ps 26.63 tr_rise_ps 23.17 tr_fall_ps 18.43 e_total_fJ 60.959 cin_fF 17.303}
            120fF {tpd_rise_ps 102.68 tpd_fall_ps 90.33 tr_rise_ps 116.55 tr_fall_ps 90.31 e_total_fJ 425.039 cin_fF 17.303}
        }
    }
    result_eval {
        sites       12
        cost        0.739089
        terms       {d_worst 0.89841 d_mean 0.98238 energy 1.11143 skew 0.00497 area 1.33333}
        post_layout {
            5fF {tpd_rise_ps 24.22 tpd_fall_ps 23.99 tr_rise_ps 18.40 tr_fall_ps 15.68 e_total_fJ 49.838 cin_fF 21.246}
            10fF {tpd_rise_ps 28.52 tpd_fall_ps 28.55 tr_rise_ps 21.46 tr_fall_ps 18.91 e_total_fJ 66.808 cin_fF 21.246}
            120fF {tpd_rise_ps 83.19 tpd_fall_ps 92.45 tr_rise_ps 88.55 tr_fall_ps 91.46 e_total_fJ 432.404 cin_fF 21.246}
        }
    }
    steps        {candidates 125 painted 80 cached 26 refused 20 failed 0 accepted 8}
    wall_s       174.6
}
