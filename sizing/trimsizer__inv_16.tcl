# Sizing of trimsizer__inv_16: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_16) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_16
    params       {wn1 10.08 wp1 16 nf1 16 st1 1}
    seed         {wn1 10.24 wp1 16 nf1 16 st1 1}
    bound_sites  17
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 44.980
    loop {
        weights     {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        cin_rule    {row: max(sky130hs peer's pin A capacitance at tt_025C_1v80, seed's); ls: none}
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
    }
    seed_eval {
        sites       16
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.52549 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 34.36 tpd_fall_ps 19.83 tr_rise_ps 23.00 tr_fall_ps 14.31 e_total_fJ 98.670 cin_fF 44.980}
            10fF {tpd_rise_ps 37.26 tpd_fall_ps 21.98 tr_rise_ps 24.91 tr_fall_ps 15.77 e_total_fJ 115.698 cin_fF 44.980}
            240fF {tpd_rise_ps 132.96 tpd_fall_ps 73.54 tr_rise_ps 163.70 tr_fall_ps 71.56 e_total_fJ 878.800 cin_fF 44.980}
        }
    }
    result_eval {
        sites       16
        cost        0.999117
        terms       {d_worst 0.99768 d_mean 1.00157 energy 0.99675 skew 0.51648 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 34.27 tpd_fall_ps 19.99 tr_rise_ps 22.99 tr_fall_ps 14.37 e_total_fJ 98.320 cin_fF 44.750}
            10fF {tpd_rise_ps 37.18 tpd_fall_ps 22.16 tr_rise_ps 24.90 tr_fall_ps 15.84 e_total_fJ 115.351 cin_fF 44.750}
            240fF {tpd_rise_ps 132.89 tpd_fall_ps 74.32 tr_rise_ps 163.66 tr_fall_ps 72.54 e_total_fJ 878.413 cin_fF 44.750}
        }
    }
    steps        {candidates 278 painted 137 cached 123 refused 19 failed 0 accepted 2}
    wall_s       577.8
}
