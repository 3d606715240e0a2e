# Sizing of trimsizer__clkbuf_8: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__clkbuf_8) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__clkbuf_8
    params       {wn1 0.84 wp1 2.21 nf1 2 wn2 4.76 wp2 8.72 nf2 8}
    seed         {wn1 1.1 wp1 2.2 nf1 2 wn2 4.4 wp2 8.8 nf2 8}
    bound_sites  12
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF 4.869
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
        sites       12
        cost        0.802009
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 0.20803 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 75.78 tpd_fall_ps 93.87 tr_rise_ps 19.36 tr_fall_ps 18.50 e_total_fJ 116.483 cin_fF 4.869}
            10fF {tpd_rise_ps 80.57 tpd_fall_ps 98.77 tr_rise_ps 23.55 tr_fall_ps 22.04 e_total_fJ 133.040 cin_fF 4.869}
            120fF {tpd_rise_ps 154.32 tpd_fall_ps 159.25 tr_rise_ps 119.85 tr_fall_ps 78.31 e_total_fJ 497.234 cin_fF 4.869}
        }
    }
    result_eval {
        sites       12
        cost        0.769770
        terms       {d_worst 0.98605 d_mean 1.08600 energy 1.01842 skew 0.00524 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 91.81 tpd_fall_ps 92.64 tr_rise_ps 23.00 tr_fall_ps 18.20 e_total_fJ 118.922 cin_fF 4.509}
            10fF {tpd_rise_ps 97.24 tpd_fall_ps 97.32 tr_rise_ps 27.53 tr_fall_ps 21.55 e_total_fJ 135.196 cin_fF 4.509}
            120fF {tpd_rise_ps 174.64 tpd_fall_ps 154.59 tr_rise_ps 123.02 tr_fall_ps 73.61 e_total_fJ 498.479 cin_fF 4.509}
        }
    }
    steps        {candidates 117 painted 44 cached 12 refused 62 failed 0 accepted 9}
    wall_s       74.1
}
