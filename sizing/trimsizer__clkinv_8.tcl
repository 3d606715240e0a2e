# Sizing of trimsizer__clkinv_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkinv_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkinv_8
    params       {wn1 3.39 wp1 11.05 nf1 10 nfn1 6 st1 1}
    seed         {wn1 3.4 wp1 8.84 nf1 8 nfn1 8 st1 1}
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
        cost        0.791026
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.16411 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 33.69 tpd_fall_ps 28.36 tr_rise_ps 23.65 tr_fall_ps 18.62 e_total_fJ 54.292 cin_fF 20.891}
            10fF {tpd_rise_ps 38.73 tpd_fall_ps 33.08 tr_rise_ps 27.18 tr_fall_ps 21.95 e_total_fJ 71.487 cin_fF 20.891}
            120fF {tpd_rise_ps 120.43 tpd_fall_ps 103.14 tr_rise_ps 143.67 tr_fall_ps 109.17 e_total_fJ 436.208 cin_fF 20.891}
        }
    }
    result_eval {
        sites       11
        cost        0.752664
        terms       {d_worst 0.93266 d_mean 0.99694 energy 1.09765 skew 0.02449 area 1.22222}
        post_layout {
            5fF {tpd_rise_ps 31.58 tpd_fall_ps 30.68 tr_rise_ps 22.81 tr_fall_ps 19.72 e_total_fJ 60.408 cin_fF 24.383}
            10fF {tpd_rise_ps 35.96 tpd_fall_ps 35.22 tr_rise_ps 25.38 tr_fall_ps 22.76 e_total_fJ 77.654 cin_fF 24.383}
            120fF {tpd_rise_ps 102.39 tpd_fall_ps 105.90 tr_rise_ps 117.25 tr_fall_ps 111.99 e_total_fJ 443.869 cin_fF 24.383}
        }
    }
    steps        {candidates 155 painted 84 cached 40 refused 32 failed 0 accepted 12}
    wall_s       204.9
}
