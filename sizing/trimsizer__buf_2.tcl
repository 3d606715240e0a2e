# Sizing of trimsizer__buf_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__buf_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__buf_2
    params       {wn1 0.73 wp1 1.105 nf1 1 wn2 1.43 wp2 1.93 nf2 2}
    seed         {wn1 0.42 wp1 0.63 nf1 1 wn2 1.28 wp2 2 nf2 2}
    bound_sites  5
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    loop {
        weights     {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
    }
    seed_eval {
        sites       5
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.19909 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 81.48 tpd_fall_ps 102.65 tr_rise_ps 32.07 tr_fall_ps 26.00 e_total_fJ 44.508}
            10fF {tpd_rise_ps 96.39 tpd_fall_ps 114.55 tr_rise_ps 51.20 tr_fall_ps 35.52 e_total_fJ 61.285}
            30fF {tpd_rise_ps 152.63 tpd_fall_ps 149.90 tr_rise_ps 131.48 tr_fall_ps 69.64 e_total_fJ 127.191}
        }
    }
    result_eval {
        sites       5
        cost        0.830239
        terms       {d_worst 0.76651 d_mean 0.79733 energy 1.05204 skew 0.09095 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 66.83 tpd_fall_ps 78.59 tr_rise_ps 30.49 tr_fall_ps 19.62 e_total_fJ 47.213}
            10fF {tpd_rise_ps 81.69 tpd_fall_ps 87.90 tr_rise_ps 51.04 tr_fall_ps 27.63 e_total_fJ 64.086}
            30fF {tpd_rise_ps 139.56 tpd_fall_ps 116.78 tr_rise_ps 135.09 tr_fall_ps 57.81 e_total_fJ 130.010}
        }
    }
    steps        {candidates 109 painted 54 cached 7 refused 49 failed 0 accepted 21}
    wall_s       220.0
}
