set cell {
    kind logic
    width 2.40
    footprint pass_gate
    inputs {A S S_N}
    outputs {Z}
    function {Z {!A}}
    ports {A S S_N VGND VNB VPB VPWR Z}
}
