# Sizing of trimsizer__clkinv_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkinv_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkinv_4
    params       {wn1 2.14 wp1 4.42 nf1 4}
    seed         {wn1 2.2 wp1 4.4 nf1 4}
    bound_sites  7
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    loop {
        weights     {d_worst 0.35 d_mean 0.25 skew 0.25 energy 0.10 area 0.05}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
    }
    seed_eval {
        sites       5
        cost        0.838594
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.35438 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 32.75 tpd_fall_ps 22.26 tr_rise_ps 23.24 tr_fall_ps 16.45 e_total_fJ 31.613}
            10fF {tpd_rise_ps 40.64 tpd_fall_ps 29.04 tr_rise_ps 29.55 tr_fall_ps 21.09 e_total_fJ 48.489}
            60fF {tpd_rise_ps 103.68 tpd_fall_ps 72.61 tr_rise_ps 117.52 tr_fall_ps 68.26 e_total_fJ 213.697}
        }
    }
    result_eval {
        sites       5
        cost        0.832911
        terms       {d_worst 0.99567 d_mean 1.00543 energy 0.99735 skew 0.33334 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 32.59 tpd_fall_ps 22.71 tr_rise_ps 23.20 tr_fall_ps 16.65 e_total_fJ 31.503}
            10fF {tpd_rise_ps 40.48 tpd_fall_ps 29.58 tr_rise_ps 29.44 tr_fall_ps 21.38 e_total_fJ 48.386}
            60fF {tpd_rise_ps 103.24 tpd_fall_ps 74.27 tr_rise_ps 116.93 tr_fall_ps 70.28 e_total_fJ 213.591}
        }
    }
    steps        {candidates 112 painted 60 cached 35 refused 18 failed 0 accepted 4}
    wall_s       501.8
}
