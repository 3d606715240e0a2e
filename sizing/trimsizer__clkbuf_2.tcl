# Sizing of trimsizer__clkbuf_2: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_2) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_2
    params       {wn1 0.44 wp1 1.07 nf1 1 wn2 1.14 wp2 2.19 nf2 2}
    seed         {wn1 0.42 wp1 0.84 nf1 1 wn2 1.1 wp2 2.2 nf2 2}
    bound_sites  5
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 2.380
    loop {
        weights     {d_worst 0.35 d_mean 0.25 skew 0.25 energy 0.10 area 0.05}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        cin_rule    {row: max(sky130hs peer's pin A capacitance at tt_025C_1v80, seed's); ls: none}
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
    }
    seed_eval {
        sites       5
        cost        0.780244
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.12098 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 79.74 tpd_fall_ps 91.85 tr_rise_ps 29.72 tr_fall_ps 24.46 e_total_fJ 44.731 cin_fF 2.108}
            10fF {tpd_rise_ps 93.49 tpd_fall_ps 103.69 tr_rise_ps 46.83 tr_fall_ps 34.85 e_total_fJ 61.568 cin_fF 2.108}
            30fF {tpd_rise_ps 144.50 tpd_fall_ps 141.01 tr_rise_ps 119.06 tr_fall_ps 74.84 e_total_fJ 127.484 cin_fF 2.108}
        }
    }
    result_eval {
        sites       5
        cost        0.705525
        terms       {d_worst 0.89724 d_mean 0.94354 energy 1.01622 skew 0.01594 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 79.46 tpd_fall_ps 82.25 tr_rise_ps 29.66 tr_fall_ps 21.96 e_total_fJ 45.587 cin_fF 2.376}
            10fF {tpd_rise_ps 93.20 tpd_fall_ps 93.05 tr_rise_ps 46.90 tr_fall_ps 31.81 e_total_fJ 62.436 cin_fF 2.376}
            30fF {tpd_rise_ps 144.43 tpd_fall_ps 127.93 tr_rise_ps 119.59 tr_fall_ps 70.48 e_total_fJ 128.349 cin_fF 2.376}
        }
    }
    steps        {candidates 97 painted 46 cached 11 refused 41 failed 0 accepted 9}
    wall_s       41.9
}
