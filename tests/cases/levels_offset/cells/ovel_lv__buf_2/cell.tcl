set cell {
    kind logic
    width 3.36
    footprint buf
    inputs {A}
    outputs {X}
    function {X {A}}
    ports {A VGND VNB VPB VPWR X}
}
