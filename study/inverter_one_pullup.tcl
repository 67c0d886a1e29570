# An inverter with one pull-up finger of length pullup_length, which the
# cell's program sets, and the pull-up's source contact moved with it.
stdcell::diffusion n 0.205 1.715
stdcell::diffusion p 0.665 [expr {1.195 + $pullup_length}]

foreach x {0.645 1.275} {
    stdcell::gate n $x 0.35 1.16
}
stdcell::gate p [expr {0.93 + $pullup_length / 2}] $pullup_length 1.43
stdcell::poly 0.47 1.16 1.665 1.43
stdcell::poly_contact 1.50 1.295

foreach {side x} [list n 0.33 n 1.59 p [expr {1.07 + $pullup_length}]] {
    stdcell::diffusion_contact $side $x
    stdcell::strap $side $x
}
stdcell::diffusion_contact n 0.96
stdcell::diffusion_contact p 0.79

# The p-channel output contact sits left of the n-channel one, since the
# pull-up and its source contact to the right of the n-channel column would
# come within half the diffusion spacing of the cell edge.  The output pin
# joins the two.
stdcell::wire 0.875 0.395 1.045 1.75
stdcell::wire 0.705 1.58 0.875 2.935
stdcell::pin Y 0.155 1.58 1.045 1.75
stdcell::pin A 1.215 1.21 1.835 1.38
