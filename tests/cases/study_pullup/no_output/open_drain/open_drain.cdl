.SUBCKT open_drain A VGND VNB VPB VPWR Y Z
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.48 m=1
MN1 Z A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
.ENDS
