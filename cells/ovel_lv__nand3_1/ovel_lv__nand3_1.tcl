# Three n-channel chains, VGND C B A Y, mirrored in pairs so that neighbours
# share their end contacts and no inner node is contacted.
stdcell::diffusion n 0.20 0.815
stdcell::diffusion n 1.025 3.125
stdcell::diffusion n 3.335 4.315
stdcell::diffusion n 4.525 5.70

# inner nodes between the B and C gates
foreach {x1 x2} {0.815 1.025 3.125 3.335 4.315 4.525} {
    stdcell::diffusion n $x1 $x2
}

stdcell::diffusion p 2.385 5.825

# gates that end on their input's bar
foreach {x y} {0.64 1.295 3.51 1.295 1.20 1.665 4.70 1.665 1.76 2.035 2.39 2.035} {
    stdcell::gate n $x 0.35 $y
    stdcell::poly_contact $x $y
}

# gates that run on into the p row
foreach {x y} {4.14 1.295 2.95 1.665 5.26 2.035} {
    stdcell::gate n $x 0.35 2.43
    stdcell::gate p $x 0.60 2.43
    stdcell::poly_contact $x $y
}

# contacts to the rails
stdcell::diffusion_contact n 0.325
stdcell::strap n 0.325
stdcell::rail_contact n 3.825
stdcell::diffusion_contact p 2.51
stdcell::strap p 2.51
stdcell::rail_contact p 4.70

# output
foreach {side x} {n 2.075 n 5.575 p 3.545 p 5.70} {
    stdcell::diffusion_contact $side $x
}
stdcell::wire 1.99 0.395 2.16 1.01
stdcell::wire 5.49 0.395 5.66 1.01
stdcell::wire 3.46 2.30 3.63 2.935
stdcell::wire 5.615 2.30 5.785 2.935
stdcell::wire 3.46 2.30 5.90 2.47
stdcell::wire 5.73 0.84 5.90 2.47

stdcell::pin A 1.59 1.95 5.43 2.12
stdcell::pin B 1.03 1.58 4.87 1.75
stdcell::pin C 0.47 1.21 4.31 1.38
stdcell::pin Y 1.99 0.84 5.90 1.01
