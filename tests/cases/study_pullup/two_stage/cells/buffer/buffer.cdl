.SUBCKT buffer A VGND VNB VPB VPWR X
MN0 A_N A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MN1 X A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MN2 X A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MN3 X A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MP0 A_N A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.48 m=1
MP1 X A_N VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.45 m=1
MP2 X A_N VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.45 m=1
.ENDS
