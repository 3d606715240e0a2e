# bad input: 1.3 um over 4 fingers is 0.325 um per finger: below minimum
set sizing {
    cell   trimsizer__inv_4
    params {wn1 1.3 wp1 4.0 nf1 4}
}
