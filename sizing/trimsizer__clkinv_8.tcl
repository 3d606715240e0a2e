# Sizing of trimsizer__clkinv_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkinv_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkinv_8
    params       {wn1 4.28 wp1 8.84 nf1 8}
    seed         {wn1 4.4 wp1 8.8 nf1 8}
    bound_sites  13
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
        sites       9
        cost        0.850331
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.40132 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 27.82 tpd_fall_ps 18.07 tr_rise_ps 19.94 tr_fall_ps 13.60 e_total_fJ 46.297}
            10fF {tpd_rise_ps 32.74 tpd_fall_ps 22.25 tr_rise_ps 23.23 tr_fall_ps 16.44 e_total_fJ 63.191}
            120fF {tpd_rise_ps 103.68 tpd_fall_ps 72.61 tr_rise_ps 117.51 tr_fall_ps 68.25 e_total_fJ 427.370}
        }
    }
    result_eval {
        sites       9
        cost        0.843579
        terms       {d_worst 0.99464 d_mean 1.00500 energy 0.99594 skew 0.37845 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 27.65 tpd_fall_ps 18.45 tr_rise_ps 19.89 tr_fall_ps 13.74 e_total_fJ 46.073}
            10fF {tpd_rise_ps 32.58 tpd_fall_ps 22.70 tr_rise_ps 23.19 tr_fall_ps 16.64 e_total_fJ 62.970}
            120fF {tpd_rise_ps 103.23 tpd_fall_ps 74.27 tr_rise_ps 116.92 tr_fall_ps 70.27 e_total_fJ 427.157}
        }
    }
    steps        {candidates 91 painted 48 cached 26 refused 18 failed 0 accepted 4}
    wall_s       566.9
}
