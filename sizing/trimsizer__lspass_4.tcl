# Sizing of trimsizer__lspass_4: result of the sizing loop (loop/size.tcl,
# make size CELL=trimsizer__lspass_4) from its seed.  Read by gen/build.tcl
# (key 'params'); the rest is the loop's record: area bound, weights,
# cost terms (over the seed's), post-layout figures at tt of seed and
# result (Magic extraction with parasitic C, ps and fJ), steps, wall time.
set sizing {
    cell         trimsizer__lspass_4
    params       {wpass 2.6 nfpass 4 wk 0.87 lk 0.15 wn1 2.92 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 2.48 wp2 3.66 nf2 4}
    seed         {wpass 1.5 nfpass 3 wk 0.42 lk 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 2.56 wp2 4 nf2 4}
    bound_sites  14
    bound_rule   {row: max(sky130hs peer sites, seed sites); ls: seed sites}
    cin_bound_fF none
    loop {
        weights     {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}
        cost_loads  {5 10}
        drive_load  15
        drive_tol   0.03
        cin_rule    {row: max(sky130hs peer's pin A capacitance at tt_025C_1v80, seed's); ls: none}
        tie         1e-4
        steps       {0.20 0.10 0.05 grid}
        max_passes  8
        period      10e-9
        guard_corners ss
    }
    seed_eval {
        sites       14
        cost        1.000000
        terms       {d_worst 1.00000 d_mean 1.00000 energy 1.00000 skew 1.53567 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 2121.04 tpd_fall_ps 273.45 tr_rise_ps 63.11 tr_fall_ps 44.08 e_total_fJ 187.207 cin_fF 12.285}
            10fF {tpd_rise_ps 2135.82 tpd_fall_ps 285.59 tr_rise_ps 71.24 tr_fall_ps 52.06 e_total_fJ 200.236 cin_fF 12.285}
            60fF {tpd_rise_ps 2209.73 tpd_fall_ps 359.97 tr_rise_ps 138.18 tr_fall_ps 106.53 e_total_fJ 353.214 cin_fF 12.285}
        }
    }
    result_eval {
        sites       14
        cost        0.661840
        terms       {d_worst 0.56319 d_mean 0.61498 energy 0.94302 skew 0.76131 area 1.00000}
        post_layout {
            5fF {tpd_rise_ps 1193.00 tpd_fall_ps 275.73 tr_rise_ps 43.72 tr_fall_ps 44.82 e_total_fJ 175.856 cin_fF 20.273}
            10fF {tpd_rise_ps 1204.42 tpd_fall_ps 288.51 tr_rise_ps 49.63 tr_fall_ps 53.18 e_total_fJ 189.509 cin_fF 20.273}
            60fF {tpd_rise_ps 1276.81 tpd_fall_ps 365.98 tr_rise_ps 141.94 tr_fall_ps 109.71 e_total_fJ 345.322 cin_fF 20.273}
        }
    }
    steps        {candidates 209 painted 90 cached 13 refused 107 failed 0 accepted 21}
    wall_s       726.7
}
