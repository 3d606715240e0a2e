# bad input: a stage's strap switch that is neither 0 nor 1
set sizing {
    cell   trimsizer__inv_4
    params {wn1 2.56 wp1 4.0 nf1 4 st1 2}
}
