# Sizing of trimsizer__inv_16: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_16) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_16
    params       {wn1 10 wp1 17.68 nf1 16}
    seed         {wn1 10.24 wp1 16 nf1 16}
    bound_sites  17
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 43.900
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
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.62710 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 26.80 tpd_fall_ps 13.65 tr_rise_ps 18.60 tr_fall_ps 11.31 e_total_fJ 77.382 cin_fF 37.664}
            10fF {tpd_rise_ps 29.77 tpd_fall_ps 15.91 tr_rise_ps 20.92 tr_fall_ps 12.84 e_total_fJ 94.145 cin_fF 37.664}
            240fF {tpd_rise_ps 112.49 tpd_fall_ps 64.26 tr_rise_ps 129.99 tr_fall_ps 58.44 e_total_fJ 855.568 cin_fF 37.664}
        }
    }
    result_eval {
        sites       16
        cost        0.972812
        terms       {d_worst 0.95040 d_mean 0.98105 energy 1.01471 skew 0.53470 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 25.46 tpd_fall_ps 14.24 tr_rise_ps 17.87 tr_fall_ps 11.43 e_total_fJ 78.652 cin_fF 39.061}
            10fF {tpd_rise_ps 28.29 tpd_fall_ps 16.49 tr_rise_ps 20.04 tr_fall_ps 12.97 e_total_fJ 95.398 cin_fF 39.061}
            240fF {tpd_rise_ps 103.67 tpd_fall_ps 65.67 tr_rise_ps 117.21 tr_fall_ps 59.88 e_total_fJ 857.668 cin_fF 39.061}
        }
    }
    steps        {candidates 155 painted 84 cached 48 refused 24 failed 0 accepted 5}
    wall_s       229.5
}
