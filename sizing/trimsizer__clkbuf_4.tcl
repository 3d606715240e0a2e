# Sizing of trimsizer__clkbuf_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_4
    params       {wn1 0.42 wp1 1.105 nf1 1 wn2 2.26 wp2 4.36 nf2 4}
    seed         {wn1 0.55 wp1 1.1 nf1 1 wn2 2.2 wp2 4.4 nf2 4}
    bound_sites  7
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 2.620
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
        sites       7
        cost        0.798304
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.19321 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 83.03 tpd_fall_ps 101.67 tr_rise_ps 24.05 tr_fall_ps 22.59 e_total_fJ 68.289 cin_fF 2.559}
            10fF {tpd_rise_ps 91.34 tpd_fall_ps 109.99 tr_rise_ps 32.25 tr_fall_ps 28.80 e_total_fJ 85.032 cin_fF 2.559}
            60fF {tpd_rise_ps 157.18 tpd_fall_ps 163.19 tr_rise_ps 120.02 tr_fall_ps 79.11 e_total_fJ 250.305 cin_fF 2.559}
        }
    }
    result_eval {
        sites       7
        cost        0.766411
        terms       {d_worst 0.98617 d_mean 1.07832 energy 1.00108 skew 0.00625 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 99.13 tpd_fall_ps 100.29 tr_rise_ps 27.87 tr_fall_ps 22.29 e_total_fJ 68.445 cin_fF 2.383}
            10fF {tpd_rise_ps 108.40 tpd_fall_ps 108.45 tr_rise_ps 36.32 tr_fall_ps 28.35 e_total_fJ 85.042 cin_fF 2.383}
            60fF {tpd_rise_ps 177.05 tpd_fall_ps 160.47 tr_rise_ps 123.12 tr_fall_ps 77.28 e_total_fJ 250.047 cin_fF 2.383}
        }
    }
    steps        {candidates 109 painted 47 cached 10 refused 53 failed 0 accepted 10}
    wall_s       52.0
}
