# Sizing of trimsizer__clkbuf_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_2
    params       {wn1 0.73 wp1 1.105 nf1 1 wn2 1.46 wp2 2.14 nf2 2}
    seed         {wn1 0.42 wp1 0.84 nf1 1 wn2 1.1 wp2 2.2 nf2 2}
    bound_sites  5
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
            5fF {tpd_rise_ps 79.74 tpd_fall_ps 91.85 tr_rise_ps 29.72 tr_fall_ps 24.46 e_total_fJ 44.731}
            10fF {tpd_rise_ps 93.49 tpd_fall_ps 103.69 tr_rise_ps 46.83 tr_fall_ps 34.85 e_total_fJ 61.568}
            30fF {tpd_rise_ps 144.50 tpd_fall_ps 141.01 tr_rise_ps 119.06 tr_fall_ps 74.84 e_total_fJ 127.484}
        }
    }
    result_eval {
        sites       5
        cost        0.899172
        terms       {d_worst 0.86918 d_mean 0.85526 energy 1.07251 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 65.97 tpd_fall_ps 80.35 tr_rise_ps 28.35 tr_fall_ps 19.85 e_total_fJ 48.558}
            10fF {tpd_rise_ps 79.47 tpd_fall_ps 89.61 tr_rise_ps 46.74 tr_fall_ps 27.71 e_total_fJ 65.448}
            30fF {tpd_rise_ps 131.82 tpd_fall_ps 118.22 tr_rise_ps 122.41 tr_fall_ps 57.22 e_total_fJ 131.470}
        }
    }
    steps        {candidates 112 painted 52 cached 6 refused 55 failed 0 accepted 24}
    wall_s       283.6
}
