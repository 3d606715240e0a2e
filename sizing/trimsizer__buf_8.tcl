# Sizing of trimsizer__buf_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_8
    params       {wn1 1.46 wp1 2.21 nf1 2 wn2 5.04 wp2 7.76 nf2 8}
    seed         {wn1 1.28 wp1 2 nf1 2 wn2 5.12 wp2 8 nf2 8}
    bound_sites  12
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 8.590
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
        sites       12
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.28036 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 80.09 tpd_fall_ps 107.68 tr_rise_ps 25.97 tr_fall_ps 23.85 e_total_fJ 119.387 cin_fF 5.019}
            10fF {tpd_rise_ps 86.23 tpd_fall_ps 112.87 tr_rise_ps 32.22 tr_fall_ps 27.53 e_total_fJ 135.403 cin_fF 5.019}
            120fF {tpd_rise_ps 183.60 tpd_fall_ps 178.34 tr_rise_ps 167.20 tr_fall_ps 89.52 e_total_fJ 495.687 cin_fF 5.019}
        }
    }
    result_eval {
        sites       12
        cost        0.950616
        terms       {d_worst 0.93882 d_mean 0.94160 energy 0.98824 skew 0.25764 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 75.58 tpd_fall_ps 101.01 tr_rise_ps 25.16 tr_fall_ps 22.30 e_total_fJ 117.753 cin_fF 5.482}
            10fF {tpd_rise_ps 81.64 tpd_fall_ps 106.05 tr_rise_ps 31.50 tr_fall_ps 25.92 e_total_fJ 134.041 cin_fF 5.482}
            120fF {tpd_rise_ps 180.07 tpd_fall_ps 169.77 tr_rise_ps 170.13 tr_fall_ps 88.00 e_total_fJ 494.632 cin_fF 5.482}
        }
    }
    steps        {candidates 112 painted 50 cached 9 refused 54 failed 0 accepted 16}
    wall_s       276.3
}
