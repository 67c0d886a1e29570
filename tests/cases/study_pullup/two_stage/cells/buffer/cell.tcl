set cell {
    kind logic
    width 2.88
    footprint buf
    inputs {A}
    outputs {X}
    function {X {A}}
    ports {A VGND VNB VPB VPWR X}
}
