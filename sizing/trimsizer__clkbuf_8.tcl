# Sizing of trimsizer__clkbuf_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_8
    params       {wn1 1.46 wp1 2.21 nf1 2 wn2 4.24 wp2 8.48 nf2 8}
    seed         {wn1 1.1 wp1 2.2 nf1 2 wn2 4.4 wp2 8.8 nf2 8}
    bound_sites  12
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
        sites       12
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 75.78 tpd_fall_ps 93.87 tr_rise_ps 19.36 tr_fall_ps 18.50 e_total_fJ 116.483}
            10fF {tpd_rise_ps 80.57 tpd_fall_ps 98.77 tr_rise_ps 23.55 tr_fall_ps 22.04 e_total_fJ 133.040}
            120fF {tpd_rise_ps 154.32 tpd_fall_ps 159.25 tr_rise_ps 119.85 tr_fall_ps 78.31 e_total_fJ 497.234}
        }
    }
    result_eval {
        sites       12
        cost        0.971175
        terms       {d_worst 0.99520 d_mean 0.92929 energy 0.98405 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 64.10 tpd_fall_ps 93.36 tr_rise_ps 16.86 tr_fall_ps 18.43 e_total_fJ 114.389}
            10fF {tpd_rise_ps 68.49 tpd_fall_ps 98.36 tr_rise_ps 21.14 tr_fall_ps 22.07 e_total_fJ 131.154}
            120fF {tpd_rise_ps 143.00 tpd_fall_ps 160.23 tr_rise_ps 123.32 tr_fall_ps 80.48 e_total_fJ 495.607}
        }
    }
    steps        {candidates 112 painted 48 cached 12 refused 53 failed 0 accepted 16}
    wall_s       334.9
}
