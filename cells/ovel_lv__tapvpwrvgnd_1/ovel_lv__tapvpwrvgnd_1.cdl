.SUBCKT ovel_lv__tapvpwrvgnd_1 VGND VNB VPB VPWR
.ENDS
