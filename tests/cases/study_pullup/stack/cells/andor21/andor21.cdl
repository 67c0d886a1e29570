.SUBCKT andor21 A1 A2 B1 VGND VNB VPB VPWR Y
MN0 Y A1 N0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MN1 N0 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MN2 Y A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MN3 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MN4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
MP0 P0 A1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.6 m=1
MP1 Y B1 P0 VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.6 m=1
MP2 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.6 m=1
MP3 Y B1 P1 VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.6 m=1
.ENDS
