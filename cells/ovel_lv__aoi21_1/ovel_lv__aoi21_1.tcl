stdcell::diffusion n 0.345 3.62
stdcell::diffusion p 0.345 3.975

# n-channel gates
foreach {x end} {0.785 1.39 1.36 0.91 1.99 0.91 2.55 1.39 3.18 0.91} {
    stdcell::gate n $x 0.35 $end
}

# p-channel gates
foreach {x end} {0.91 1.90 1.72 1.75 2.60 1.75 3.41 1.39} {
    stdcell::gate p $x 0.60 $end
}

# The A2 bar runs over the A1 bar and the B1 n-channel contact, so A1 and B1
# cross it on li.  The A1 gates stand 0.225 um from the A2 gates, not 0.21,
# so that the A1 contact clears both the A2 gate and the output wire.
stdcell::poly 1.185 0.91 2.165 1.06
stdcell::poly 0.61 1.39 3.71 1.54
stdcell::poly 1.42 1.75 2.90 1.90

# poly contacts
foreach {x y} {1.335 1.045 0.91 2.035 0.785 1.295 3.15 1.045 2.735 1.885} {
    stdcell::poly_contact $x $y
}

# supply contacts
foreach {side x} {n 0.47 n 2.865 p 0.47 p 3.85} {
    stdcell::diffusion_contact $side $x
    stdcell::strap $side $x
}

# output
foreach {side x} {n 1.675 n 3.495 p 2.16} {
    stdcell::diffusion_contact $side $x
}
stdcell::wire 1.59 0.56 1.76 1.75
stdcell::wire 1.59 1.58 2.245 1.75
stdcell::wire 2.075 1.58 2.245 2.77
stdcell::wire 3.41 0.56 3.58 2.49

# input jumpers
stdcell::wire 1.25 0.88 1.42 2.12
stdcell::wire 3.065 0.88 3.235 1.75
stdcell::wire 2.65 1.58 2.82 2.05

stdcell::pin A1 0.31 1.95 1.42 2.12
stdcell::pin A2 0.31 1.21 1.08 1.38
stdcell::pin B1 2.42 1.58 3.23 1.75
stdcell::pin Y 2.08 2.32 3.58 2.49
