ovel_lv NAND3 output level with all inputs high

.include corner.spice

.subckt nand3_fingers1 y vpwr vgnd pullup=0.35
xpa y vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w=0.42 l={pullup}
xpb y vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w=0.42 l={pullup}
xpc y vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w=0.42 l={pullup}
xna y vpwr a vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnb a vpwr b vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnc b vpwr vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

.subckt nand3_fingers2 y vpwr vgnd pullup=0.35
xpa y vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w=0.42 l={pullup}
xpb y vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w=0.42 l={pullup}
xpc y vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w=0.42 l={pullup}
xna1 y vpwr a vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xna2 y vpwr a vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnb1 a vpwr b vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnb2 a vpwr b vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnc1 b vpwr vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnc2 b vpwr vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

.subckt nand3_fingers3 y vpwr vgnd pullup=0.35
xpa y vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w=0.42 l={pullup}
xpb y vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w=0.42 l={pullup}
xpc y vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w=0.42 l={pullup}
xna1 y vpwr a vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xna2 y vpwr a vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xna3 y vpwr a vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnb1 a vpwr b vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnb2 a vpwr b vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnb3 a vpwr b vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnc1 b vpwr vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnc2 b vpwr vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnc3 b vpwr vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

vdd vdd 0 0.5

x1 y1 vdd 0 nand3_fingers1 pullup=0.35
x2 y2 vdd 0 nand3_fingers3 pullup=0.50
x3 y3 vdd 0 nand3_fingers3 pullup=0.55
x4 y4 vdd 0 nand3_fingers2 pullup=0.60
x5 y5 vdd 0 nand3_fingers3 pullup=0.60
x6 y6 vdd 0 nand3_fingers3 pullup=0.75

.control
* entry k gives the series fingers of instance xk
set fingers = ( 1 3 3 2 3 3 )
set rows = ( 1 2 3 4 5 6 )
set corners = ( fs_025C_0v50 fs_100C_0v50 )
set temperatures = ( 25 100 )

echo "pullup_l_um,fingers,figure,corner,value" > nand3_pullup_levels.csv

foreach state 1 2
  set temp = $temperatures[$state]
  op
  foreach row $rows
    let pullup = @m.x{$row}.xpa.msky130_fd_pr__pfet_01v8_lvt[l] * 1e6
    let level = v(y{$row})
    echo "$&pullup,$fingers[$row],output_level,$corners[$state],$&level" >> nand3_pullup_levels.csv
  end
end
.endc

.end
