# Sizing of trimsizer__clkinv_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkinv_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkinv_4
    params       {wn1 1.92 wp1 6.63 nf1 6 nfn1 4}
    seed         {wn1 1.7 wp1 4.42 nf1 4 nfn1 4}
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
        cost        0.790519
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.16208 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 31.92 tpd_fall_ps 26.64 tr_rise_ps 23.17 tr_fall_ps 18.44 e_total_fJ 30.503 cin_fF 8.738}
            10fF {tpd_rise_ps 39.95 tpd_fall_ps 34.45 tr_rise_ps 29.27 tr_fall_ps 23.84 e_total_fJ 47.432 cin_fF 8.738}
            60fF {tpd_rise_ps 102.69 tpd_fall_ps 90.33 tr_rise_ps 116.57 tr_fall_ps 90.32 e_total_fJ 212.536 cin_fF 8.738}
        }
    }
    result_eval {
        sites       7
        cost        0.717944
        terms       {d_worst 0.86107 d_mean 0.92698 energy 1.12891 skew 0.00774 area 1.40000}
        post_layout {
            5fF {tpd_rise_ps 27.73 tpd_fall_ps 27.28 tr_rise_ps 20.79 tr_fall_ps 18.07 e_total_fJ 35.494 cin_fF 11.963}
            10fF {tpd_rise_ps 34.09 tpd_fall_ps 34.15 tr_rise_ps 24.83 tr_fall_ps 22.83 e_total_fJ 52.488 cin_fF 11.963}
            60fF {tpd_rise_ps 77.07 tpd_fall_ps 83.69 tr_rise_ps 79.31 tr_fall_ps 80.26 e_total_fJ 218.700 cin_fF 11.963}
        }
    }
    steps        {candidates 140 painted 70 cached 22 refused 49 failed 0 accepted 17}
    wall_s       81.2
}
