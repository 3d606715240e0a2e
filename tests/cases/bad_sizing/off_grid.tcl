# bad input: a width off the 0.005 um manufacturing grid
set sizing {
    cell   trimsizer__inv_1
    params {wn1 0.643 wp1 1.0 nf1 1}
}
