# Sizing of trimsizer__buf_16: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_16) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_16
    params       {wn1 4.38 wp1 6.63 nf1 6 wn2 8.8 wp2 15.28 nf2 16}
    seed         {wn1 2.56 wp1 4 nf1 4 wn2 10.24 wp2 16 nf2 16}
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.23227 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 91.42 tpd_fall_ps 116.31 tr_rise_ps 30.71 tr_fall_ps 28.64 e_total_fJ 242.689 cin_fF 9.782}
            10fF {tpd_rise_ps 95.57 tpd_fall_ps 119.83 tr_rise_ps 34.57 tr_fall_ps 30.72 e_total_fJ 256.006 cin_fF 9.782}
            240fF {tpd_rise_ps 218.38 tpd_fall_ps 203.93 tr_rise_ps 200.20 tr_fall_ps 116.02 e_total_fJ 980.687 cin_fF 9.782}
        }
    }
    result_eval {
        sites       22
        cost        0.869267
        terms       {d_worst 0.83692 d_mean 0.84998 energy 0.92791 skew 0.16827 area 1.04762}
        post_layout {
            5fF {tpd_rise_ps 78.88 tpd_fall_ps 97.03 tr_rise_ps 27.16 tr_fall_ps 23.21 e_total_fJ 224.159 cin_fF 15.960}
            10fF {tpd_rise_ps 83.15 tpd_fall_ps 100.59 tr_rise_ps 31.17 tr_fall_ps 25.44 e_total_fJ 238.588 cin_fF 15.960}
            240fF {tpd_rise_ps 209.03 tpd_fall_ps 186.36 tr_rise_ps 207.85 tr_fall_ps 124.72 e_total_fJ 968.815 cin_fF 15.960}
        }
    }
    steps        {candidates 657 painted 260 cached 330 refused 68 failed 0 accepted 28}
    wall_s       1041.6
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
