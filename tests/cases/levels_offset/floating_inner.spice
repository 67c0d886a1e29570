* the first stage of the buffer without a working pull-up
.subckt ovel_lv__buf_2 A VGND VNB VPB VPWR X
X0 VGND A inner VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 w=0.42 l=0.35
X1 VPWR VPWR inner VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.45
X2 X inner VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X3 X inner VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.45
Cw0 A VGND 1e-16
.ends ovel_lv__buf_2

.SUBCKT ovel_lv__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W = 0.42 L = 0.35 m=2
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt
+ W=0.42 L=0.45 M=1
.ENDS
