# Sizing of trimsizer__inv_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__inv_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__inv_8
    params       {wn1 5 wp1 8.84 nf1 8}
    seed         {wn1 5.12 wp1 8 nf1 8}
    bound_sites  9
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 21.220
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
        sites       9
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.57655 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 29.76 tpd_fall_ps 15.90 tr_rise_ps 20.92 tr_fall_ps 12.83 e_total_fJ 47.069 cin_fF 18.919}
            10fF {tpd_rise_ps 34.83 tpd_fall_ps 19.78 tr_rise_ps 24.13 tr_fall_ps 15.44 e_total_fJ 63.923 cin_fF 18.919}
            120fF {tpd_rise_ps 112.49 tpd_fall_ps 64.26 tr_rise_ps 129.99 tr_fall_ps 58.44 e_total_fJ 427.777 cin_fF 18.919}
        }
    }
    result_eval {
        sites       9
        cost        0.972406
        terms       {d_worst 0.95089 d_mean 0.98028 energy 1.01173 skew 0.48944 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 28.30 tpd_fall_ps 16.49 tr_rise_ps 20.04 tr_fall_ps 12.98 e_total_fJ 47.714 cin_fF 19.612}
            10fF {tpd_rise_ps 33.13 tpd_fall_ps 20.39 tr_rise_ps 23.24 tr_fall_ps 15.60 e_total_fJ 64.580 cin_fF 19.612}
            120fF {tpd_rise_ps 103.67 tpd_fall_ps 65.68 tr_rise_ps 117.21 tr_fall_ps 59.88 e_total_fJ 428.842 cin_fF 19.612}
        }
    }
    steps        {candidates 41 painted 22 cached 1 refused 19 failed 0 accepted 5}
    wall_s       30.8
}
