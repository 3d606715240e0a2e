# Sizing of trimsizer__clkbuf_16: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_16) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_16
    params       {wn1 3.65 wp1 5.525 nf1 5 wn2 8.24 wp2 16.96 nf2 16}
    seed         {wn1 2.2 wp1 4.4 nf1 4 wn2 8.8 wp2 17.6 nf2 16}
    bound_sites  21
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
        sites       21
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 72.72 tpd_fall_ps 90.70 tr_rise_ps 17.08 tr_fall_ps 16.44 e_total_fJ 215.863}
            10fF {tpd_rise_ps 75.46 tpd_fall_ps 93.50 tr_rise_ps 19.30 tr_fall_ps 18.43 e_total_fJ 232.044}
            240fF {tpd_rise_ps 153.95 tpd_fall_ps 158.74 tr_rise_ps 119.83 tr_fall_ps 78.22 e_total_fJ 993.598}
        }
    }
    result_eval {
        sites       21
        cost        0.896567
        terms       {d_worst 0.89583 d_mean 0.83997 energy 0.99547 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 55.94 tpd_fall_ps 81.16 tr_rise_ps 13.41 tr_fall_ps 14.51 e_total_fJ 214.464}
            10fF {tpd_rise_ps 58.25 tpd_fall_ps 83.85 tr_rise_ps 15.56 tr_fall_ps 16.47 e_total_fJ 231.413}
            240fF {tpd_rise_ps 136.27 tpd_fall_ps 148.59 tr_rise_ps 122.92 tr_fall_ps 79.91 e_total_fJ 995.225}
        }
    }
    steps        {candidates 132 painted 65 cached 12 refused 56 failed 0 accepted 30}
    wall_s       365.7
}
