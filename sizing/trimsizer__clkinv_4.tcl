# Sizing of trimsizer__clkinv_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkinv_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkinv_4
    params       {wn1 3.24 wp1 6.63 nf1 6}
    seed         {wn1 2.2 wp1 4.4 nf1 4}
    bound_sites  7
    bound_rule   {max(sky130hs peer sites, seed sites)}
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 32.75 tpd_fall_ps 22.26 tr_rise_ps 23.24 tr_fall_ps 16.45 e_total_fJ 31.613}
            10fF {tpd_rise_ps 40.64 tpd_fall_ps 29.04 tr_rise_ps 29.55 tr_fall_ps 21.09 e_total_fJ 48.489}
            60fF {tpd_rise_ps 103.68 tpd_fall_ps 72.61 tr_rise_ps 117.52 tr_fall_ps 68.26 e_total_fJ 213.697}
        }
    }
    result_eval {
        sites       7
        cost        0.959828
        terms       {d_worst 0.88445 d_mean 0.88029 energy 1.18103 area 1.40000}
        post_layout {
            5fF {tpd_rise_ps 29.44 tpd_fall_ps 19.82 tr_rise_ps 21.22 tr_fall_ps 14.72 e_total_fJ 38.853}
            10fF {tpd_rise_ps 35.47 tpd_fall_ps 25.02 tr_rise_ps 25.10 tr_fall_ps 18.26 e_total_fJ 55.750}
            60fF {tpd_rise_ps 78.23 tpd_fall_ps 56.92 tr_rise_ps 80.16 tr_fall_ps 48.51 e_total_fJ 222.115}
        }
    }
    steps        {candidates 65 painted 44 cached 1 refused 21 failed 0 accepted 8}
    wall_s       163.7
}
