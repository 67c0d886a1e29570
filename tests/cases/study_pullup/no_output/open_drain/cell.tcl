set cell {
    kind logic
    width 1.92
    footprint open_drain
    inputs {A}
    outputs {Y Z}
    function {Y {!A} Z {!A}}
    ports {A VGND VNB VPB VPWR Y Z}
}
