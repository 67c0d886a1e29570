* cells for the levels tests
.SUBCKT ovel_lv__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.48 m=1
.ENDS

.SUBCKT ovel_lv__nor2_1 A B VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=1
XMP0 P0 A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.6 m=1
XMP1 Y B P0 VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.6 m=1
.ENDS
