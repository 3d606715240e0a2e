# Sizing of trimsizer__clkinv_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkinv_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkinv_4
    params       {wn1 1.7 wp1 5.85 nf1 6 nfn1 4 st1 0}
    seed         {wn1 1.7 wp1 4.42 nf1 4 nfn1 4 st1 0}
    bound_sites  7
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 12.840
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
        sites       5
        cost        0.786822
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.14729 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 37.91 tpd_fall_ps 32.32 tr_rise_ps 26.07 tr_fall_ps 20.81 e_total_fJ 33.104 cin_fF 9.351}
            10fF {tpd_rise_ps 46.14 tpd_fall_ps 40.20 tr_rise_ps 34.33 tr_fall_ps 27.03 e_total_fJ 50.086 cin_fF 9.351}
            60fF {tpd_rise_ps 118.38 tpd_fall_ps 101.61 tr_rise_ps 139.61 tr_fall_ps 106.19 e_total_fJ 214.974 cin_fF 9.351}
        }
    }
    result_eval {
        sites       7
        cost        0.760745
        terms       {d_worst 0.93933 d_mean 1.00628 energy 1.09294 skew 0.00446 area 1.40000}
        post_layout {
            5fF {tpd_rise_ps 35.91 tpd_fall_ps 35.58 tr_rise_ps 24.29 tr_fall_ps 21.41 e_total_fJ 36.934 cin_fF 11.677}
            10fF {tpd_rise_ps 43.02 tpd_fall_ps 43.04 tr_rise_ps 30.35 tr_fall_ps 27.84 e_total_fJ 53.988 cin_fF 11.677}
            60fF {tpd_rise_ps 98.52 tpd_fall_ps 104.69 tr_rise_ps 109.94 tr_fall_ps 107.71 e_total_fJ 219.514 cin_fF 11.677}
        }
    }
    steps        {candidates 104 painted 47 cached 25 refused 33 failed 0 accepted 2}
    wall_s       74.6
}
