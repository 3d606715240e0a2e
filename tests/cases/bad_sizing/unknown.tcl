# bad input: a parameter the topology does not declare (a misspelt width)
set sizing {
    cell   trimsizer__inv_1
    params {wn1 0.64 wpp1 1.0 wp1 1.0 nf1 1}
}
