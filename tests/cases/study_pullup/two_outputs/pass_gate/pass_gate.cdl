.SUBCKT pass_gate A S S_N VGND VNB VPB VPWR Z
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.48 m=1
MN1 Y S Z VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MP1 Z S_N Y VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.48 m=1
.ENDS
