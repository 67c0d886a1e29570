ovel_lv FO4 chains of seven inverter sizings

.include corner.spice

* Junction geometry assumes every finger has its own contacted diffusion on
* each side, 0.29 um long, with no sharing between fingers.
.param diffusion=0.29
.param finger=0.42
.param wire=1.5f

.subckt inverter_p1 a y vpwr vgnd pullup=0.35
xn1 y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={finger} l=0.35 ad={finger*diffusion} as={finger*diffusion} pd={2*(finger+diffusion)} ps={2*(finger+diffusion)}
xn2 y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={finger} l=0.35 ad={finger*diffusion} as={finger*diffusion} pd={2*(finger+diffusion)} ps={2*(finger+diffusion)}
xp1 y a vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w={finger} l={pullup} ad={finger*diffusion} as={finger*diffusion} pd={2*(finger+diffusion)} ps={2*(finger+diffusion)}
.ends

.subckt inverter_p2 a y vpwr vgnd pullup=0.35
xn1 y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={finger} l=0.35 ad={finger*diffusion} as={finger*diffusion} pd={2*(finger+diffusion)} ps={2*(finger+diffusion)}
xn2 y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={finger} l=0.35 ad={finger*diffusion} as={finger*diffusion} pd={2*(finger+diffusion)} ps={2*(finger+diffusion)}
xp1 y a vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w={finger} l={pullup} ad={finger*diffusion} as={finger*diffusion} pd={2*(finger+diffusion)} ps={2*(finger+diffusion)}
xp2 y a vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w={finger} l={pullup} ad={finger*diffusion} as={finger*diffusion} pd={2*(finger+diffusion)} ps={2*(finger+diffusion)}
.ends

* a stage is its driver, three side loads and the wiring of every output
.subckt stage_p1 a y vpwr vgnd pullup=0.35
xdrive a y vpwr vgnd inverter_p1 pullup={pullup}
xside1 y s1 vpwr vgnd inverter_p1 pullup={pullup}
xside2 y s2 vpwr vgnd inverter_p1 pullup={pullup}
xside3 y s3 vpwr vgnd inverter_p1 pullup={pullup}
cy y vgnd {wire}
cs1 s1 vgnd {wire}
cs2 s2 vgnd {wire}
cs3 s3 vgnd {wire}
.ends

.subckt stage_p2 a y vpwr vgnd pullup=0.35
xdrive a y vpwr vgnd inverter_p2 pullup={pullup}
xside1 y s1 vpwr vgnd inverter_p2 pullup={pullup}
xside2 y s2 vpwr vgnd inverter_p2 pullup={pullup}
xside3 y s3 vpwr vgnd inverter_p2 pullup={pullup}
cy y vgnd {wire}
cs1 s1 vgnd {wire}
cs2 s2 vgnd {wire}
cs3 s3 vgnd {wire}
.ends

* stage 3, from n2 to n3, is measured
.subckt chain_p1 a vpwr vgnd pullup=0.35
x1 a n1 vpwr vgnd stage_p1 pullup={pullup}
x2 n1 n2 vpwr vgnd stage_p1 pullup={pullup}
x3 n2 n3 vpwr vgnd stage_p1 pullup={pullup}
x4 n3 n4 vpwr vgnd stage_p1 pullup={pullup}
x5 n4 n5 vpwr vgnd stage_p1 pullup={pullup}
.ends

.subckt chain_p2 a vpwr vgnd pullup=0.35
x1 a n1 vpwr vgnd stage_p2 pullup={pullup}
x2 n1 n2 vpwr vgnd stage_p2 pullup={pullup}
x3 n2 n3 vpwr vgnd stage_p2 pullup={pullup}
x4 n3 n4 vpwr vgnd stage_p2 pullup={pullup}
x5 n4 n5 vpwr vgnd stage_p2 pullup={pullup}
.ends

vdd vdd 0 0.5
vin in 0 pulse(0 0.5 1n 1n 1n 1u 2u)

x1 in vdd 0 chain_p1 pullup=0.35
x2 in vdd 0 chain_p1 pullup=0.45
x3 in vdd 0 chain_p2 pullup=0.45
x4 in vdd 0 chain_p1 pullup=0.50
x5 in vdd 0 chain_p1 pullup=0.60
x6 in vdd 0 chain_p2 pullup=0.60
x7 in vdd 0 chain_p2 pullup=0.75

.control
* entry k gives the pull-up fingers of chain xk
set fingers = ( 1 1 2 1 1 2 2 )
set rows = ( 1 2 3 4 5 6 7 )

* The make target gives step for each corner. The pulse lasts 2000 steps so
* that the slowest chain settles.
let start = 20 * $step
let width = 2000 * $step
let stop = 4000 * $step
alter @vin[pulse] = [ 0 0.5 $&start 1n 1n $&width $&stop ]
tran $step $&stop

echo "n_fingers,n_w_um,n_l_um,p_fingers,p_w_um,p_l_um,figure,corner,value" > fo4_plan.csv

foreach row $rows
  meas tran fall_delay trig v(x{$row}.n2) val=0.25 rise=1 targ v(x{$row}.n3) val=0.25 fall=1
  meas tran rise_delay trig v(x{$row}.n2) val=0.25 fall=1 targ v(x{$row}.n3) val=0.25 rise=1
  let delay = (fall_delay + rise_delay) / 2 * 1e9
  set driver = x{$row}.x3.xdrive
  let n_width = @m.{$driver}.xn1.msky130_fd_pr__nfet_01v8_lvt[w] * 1e6
  let n_length = @m.{$driver}.xn1.msky130_fd_pr__nfet_01v8_lvt[l] * 1e6
  let p_width = @m.{$driver}.xp1.msky130_fd_pr__pfet_01v8_lvt[w] * 1e6
  let p_length = @m.{$driver}.xp1.msky130_fd_pr__pfet_01v8_lvt[l] * 1e6
  echo "2,$&n_width,$&n_length,$fingers[$row],$&p_width,$&p_length,stage_delay,$corner,$&delay" >> fo4_plan.csv
  unlet fall_delay rise_delay delay
end
.endc

.end
