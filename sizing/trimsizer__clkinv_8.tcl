# Sizing of trimsizer__clkinv_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkinv_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkinv_8
    params       {wn1 3.325 wp1 8.84 nf1 8 nfn1 7}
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
        cost        0.782665
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.13066 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 37.77 tpd_fall_ps 33.06 tr_rise_ps 22.62 tr_fall_ps 17.58 e_total_fJ 49.266 cin_fF 18.480}
            10fF {tpd_rise_ps 43.00 tpd_fall_ps 37.80 tr_rise_ps 26.85 tr_fall_ps 20.97 e_total_fJ 66.248 cin_fF 18.480}
            120fF {tpd_rise_ps 126.87 tpd_fall_ps 108.79 tr_rise_ps 147.71 tr_fall_ps 112.40 e_total_fJ 429.551 cin_fF 18.480}
        }
    }
    result_eval {
        sites       9
        cost        0.779058
        terms       {d_worst 0.99463 d_mean 0.99505 energy 0.99896 skew 0.12912 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 37.54 tpd_fall_ps 32.86 tr_rise_ps 22.63 tr_fall_ps 17.82 e_total_fJ 49.205 cin_fF 18.277}
            10fF {tpd_rise_ps 42.79 tpd_fall_ps 37.68 tr_rise_ps 26.84 tr_fall_ps 21.27 e_total_fJ 66.188 cin_fF 18.277}
            120fF {tpd_rise_ps 126.66 tpd_fall_ps 110.43 tr_rise_ps 147.67 tr_fall_ps 114.71 e_total_fJ 429.503 cin_fF 18.277}
        }
    }
    steps        {candidates 161 painted 67 cached 64 refused 31 failed 0 accepted 3}
    wall_s       231.1
}
