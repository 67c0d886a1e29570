stdcell::diffusion n 0.445 1.955
stdcell::diffusion p 0.195 2.205

# The n-channel gates sit closer to the output contact than the p-channel
# ones, which their longer pitch sets, to keep the output's drain small.
foreach x {0.885 1.515} {
    stdcell::gate n $x 0.35 1.16
}
foreach x {0.76 1.64} {
    stdcell::gate p $x 0.60 1.43
}
stdcell::poly 0.335 1.16 1.94 1.43
stdcell::poly_contact 0.50 1.295

foreach {side x} {n 0.57 n 1.83 p 0.32 p 2.08} {
    stdcell::diffusion_contact $side $x
    stdcell::strap $side $x
}
foreach side {n p} {
    stdcell::diffusion_contact $side 1.20
}

stdcell::wire 1.115 0.395 1.285 2.935
stdcell::pin A 0.155 1.21 0.945 1.38
stdcell::pin Y 1.115 1.58 1.825 1.75
