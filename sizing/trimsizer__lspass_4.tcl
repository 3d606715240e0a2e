# Sizing of trimsizer__lspass_4: first-principles seed, before the loop.
# Pass nfet wide, restoring inverter skewed (strong nfet, minimum pfet) so it
# trips at x = VDDL - Vth; keeper minimum.
set sizing {
    cell   trimsizer__lspass_4
    params {wpass 1.5 nfpass 3 wk 0.42 lk 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 2.56 wp2 4.0 nf2 4}
    seed   {wpass 1.5 nfpass 3 wk 0.42 lk 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 2.56 wp2 4.0 nf2 4}
}
