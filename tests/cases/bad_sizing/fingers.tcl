# bad input: 4 um of pfet in 2 fingers does not fit the row (2 um per finger)
set sizing {
    cell   trimsizer__inv_4
    params {wn1 1.28 wp1 4.0 nf1 2}
}
