# Sizing of trimsizer__clkbuf_16: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_16) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_16
    params       {wn1 1.68 wp1 4.42 nf1 4 wn2 9.68 wp2 17.44 nf2 16}
    seed         {wn1 2.2 wp1 4.4 nf1 4 wn2 8.8 wp2 17.6 nf2 16}
    bound_sites  21
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 9.504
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
        sites       21
        cost        0.804171
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.21668 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 72.72 tpd_fall_ps 90.70 tr_rise_ps 17.08 tr_fall_ps 16.44 e_total_fJ 215.863 cin_fF 9.504}
            10fF {tpd_rise_ps 75.46 tpd_fall_ps 93.50 tr_rise_ps 19.30 tr_fall_ps 18.43 e_total_fJ 232.044 cin_fF 9.504}
            240fF {tpd_rise_ps 153.95 tpd_fall_ps 158.74 tr_rise_ps 119.83 tr_fall_ps 78.22 e_total_fJ 993.598 cin_fF 9.504}
        }
    }
    result_eval {
        sites       21
        cost        0.773077
        terms       {d_worst 0.98742 d_mean 1.09021 energy 1.02830 skew 0.00839 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 88.68 tpd_fall_ps 89.62 tr_rise_ps 20.55 tr_fall_ps 16.26 e_total_fJ 222.415 cin_fF 8.777}
            10fF {tpd_rise_ps 91.81 tpd_fall_ps 92.26 tr_rise_ps 23.02 tr_fall_ps 18.12 e_total_fJ 238.165 cin_fF 8.777}
            240fF {tpd_rise_ps 174.58 tpd_fall_ps 153.45 tr_rise_ps 123.05 tr_fall_ps 72.63 e_total_fJ 997.196 cin_fF 8.777}
        }
    }
    steps        {candidates 422 painted 235 cached 128 refused 60 failed 0 accepted 6}
    wall_s       943.7
}
