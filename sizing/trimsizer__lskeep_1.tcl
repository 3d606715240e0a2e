# Sizing of trimsizer__lskeep_1: first-principles seed, before the loop.
# Pass nfet wide, restoring inverter skewed (strong nfet, minimum pfet) so it
# trips at x = VDDL - Vth; keeper minimum.
set sizing {
    cell   trimsizer__lskeep_1
    params {wpass 1.5 nfpass 3 w3 0.42 wk4 0.42 lk4 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 0.64 wp2 1.0 nf2 1}
    seed   {wpass 1.5 nfpass 3 w3 0.42 wk4 0.42 lk4 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 0.64 wp2 1.0 nf2 1}
}
