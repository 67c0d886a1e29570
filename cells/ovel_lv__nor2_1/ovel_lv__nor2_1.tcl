stdcell::diffusion n 1.405 2.915
stdcell::diffusion p 0.345 3.975

# input A
stdcell::gate n 1.845 0.35 1.53
foreach x {0.91 3.41} {
    stdcell::gate p $x 0.60 1.80
}
stdcell::poly 0.61 1.53 3.71 1.80
stdcell::poly_contact 0.91 1.665

# input B
# The bar of A runs under both B gates of the p row, so the n-channel B gate
# has its own poly contact and joins them through li1 across that bar.
stdcell::gate n 2.475 0.35 0.91
foreach x {1.72 2.60} {
    stdcell::gate p $x 0.60 2.375
}
stdcell::poly 1.42 2.105 2.90 2.375
stdcell::poly_contact 2.60 2.24
stdcell::poly_contact 2.60 1.045

# contacts and straps
foreach {side x} {n 1.53 n 2.79 p 0.47 p 3.85} {
    stdcell::diffusion_contact $side $x
    stdcell::strap $side $x
}
foreach side {n p} {
    stdcell::diffusion_contact $side 2.16
}

# wiring and pins
stdcell::wire 2.075 0.395 2.245 2.935
stdcell::wire 2.515 0.96 2.685 2.405
stdcell::wire 2.435 0.96 2.765 1.13
stdcell::pin A 0.45 1.58 1.10 1.75
stdcell::pin B 2.52 1.58 3.06 1.75
stdcell::pin Y 1.60 1.95 2.24 2.12
