set cell {
    kind logic
    width 3.84
    footprint aoi21
    inputs {A1 A2 B1}
    outputs {Y}
    function {Y {!((A1&A2)|B1)}}
    ports {A1 A2 B1 VGND VNB VPB VPWR Y}
}
