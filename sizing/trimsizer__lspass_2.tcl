# Sizing of trimsizer__lspass_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lspass_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lspass_2
    params       {wpass 1.95 nfpass 3 wk 0.87 lk 0.15 wn1 2.78 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 1.28 wp2 1.87 nf2 2}
    seed         {wpass 1.5 nfpass 3 wk 0.42 lk 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 1.28 wp2 2 nf2 2}
    bound_sites  12
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF none
    loop {
        weights     {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        cin_rule    {row: max(sky130hs peer's pin A capacitance at tt_025C_1v80, seed's); ls: none}
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
        period      10e-9
        guard_corners ss
    }
    seed_eval {
        sites       12
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.48352 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1589.39 tpd_fall_ps 228.55 tr_rise_ps 63.69 tr_fall_ps 41.86 e_total_fJ 116.020 cin_fF 10.797}
            10fF {tpd_rise_ps 1608.33 tpd_fall_ps 245.56 tr_rise_ps 77.51 tr_fall_ps 54.43 e_total_fJ 131.319 cin_fF 10.797}
            30fF {tpd_rise_ps 1666.93 tpd_fall_ps 294.35 tr_rise_ps 154.59 tr_fall_ps 95.45 e_total_fJ 194.395 cin_fF 10.797}
        }
    }
    result_eval {
        sites       12
        cost        0.780441
        terms       {d_worst 0.69681 d_mean 0.74454 energy 1.05237 skew 0.93827 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1105.79 tpd_fall_ps 243.93 tr_rise_ps 48.77 tr_fall_ps 43.65 e_total_fJ 122.384 cin_fF 16.339}
            10fF {tpd_rise_ps 1122.42 tpd_fall_ps 261.69 tr_rise_ps 67.98 tr_fall_ps 56.57 e_total_fJ 137.909 cin_fF 16.339}
            30fF {tpd_rise_ps 1187.07 tpd_fall_ps 312.32 tr_rise_ps 164.76 tr_fall_ps 98.20 e_total_fJ 201.768 cin_fF 16.339}
        }
    }
    steps        {candidates 230 painted 110 cached 31 refused 90 failed 2 accepted 23}
    wall_s       698.0
    evaluated    {re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction}
}
