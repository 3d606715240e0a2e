# Sizing of trimsizer__clkbuf_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_4
    params       {wn1 0.73 wp1 1.105 nf1 1 wn2 2.2 wp2 4.24 nf2 4}
    seed         {wn1 0.55 wp1 1.1 nf1 1 wn2 2.2 wp2 4.4 nf2 4}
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
        sites       7
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 83.03 tpd_fall_ps 101.67 tr_rise_ps 24.05 tr_fall_ps 22.59 e_total_fJ 68.289}
            10fF {tpd_rise_ps 91.34 tpd_fall_ps 109.99 tr_rise_ps 32.25 tr_fall_ps 28.80 e_total_fJ 85.032}
            60fF {tpd_rise_ps 157.18 tpd_fall_ps 163.19 tr_rise_ps 120.02 tr_fall_ps 79.11 e_total_fJ 250.305}
        }
    }
    result_eval {
        sites       7
        cost        0.974650
        terms       {d_worst 0.99576 d_mean 0.93409 energy 0.99689 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 71.00 tpd_fall_ps 101.22 tr_rise_ps 21.65 tr_fall_ps 22.47 e_total_fJ 68.001}
            10fF {tpd_rise_ps 78.83 tpd_fall_ps 109.54 tr_rise_ps 30.26 tr_fall_ps 28.67 e_total_fJ 84.843}
            60fF {tpd_rise_ps 145.78 tpd_fall_ps 162.69 tr_rise_ps 123.49 tr_fall_ps 79.00 e_total_fJ 250.172}
        }
    }
    steps        {candidates 89 painted 40 cached 10 refused 40 failed 0 accepted 12}
    wall_s       293.7
}
