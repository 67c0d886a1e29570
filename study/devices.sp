ovel_lv device figures at 0.5 V

.include corner.spice

* Lower gmin so that the off current holds no simulator conductance. At
* 1e-15 S, the value of the device current bench, gmin passes 0.5 fA from
* drain to body at 0.5 V, more than nfet_01v8_lvt itself at ss -40 C.
.option gmin=1e-18

.param supply=0.5
.param finger=0.42

* Every drain is the output drain of ovel_lv__inv_1 as Magic extracts it: a
* contacted diffusion 0.28 um long between two gates, half of it to each
* finger, with the gate edge in the perimeter. Every source is the end
* contact of a strip, 0.265 um long.
.param drain_area=0.0588 drain_perimeter=0.70
.param source_area=0.1113 source_perimeter=1.37

* The loads are large against a finger's own drain, so that the difference
* of their two discharge times cancels it.
.param load1=10f load2=20f

* Each figure has a finger of its own: xcurrent for the DC currents, xload1
* and xload2 for the step response, xgate and xdrain for the charges.
.subckt n_figures vdd gate step rise l=0.35
vcurrent dc vdd 0
xcurrent dc gate 0 0 sky130_fd_pr__nfet_01v8_lvt w={finger} l={l} ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
xload1 d1 step 0 0 sky130_fd_pr__nfet_01v8_lvt w={finger} l={l} ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
cload1 d1 0 {load1}
xload2 d2 step 0 0 sky130_fd_pr__nfet_01v8_lvt w={finger} l={l} ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
cload2 d2 0 {load2}
.ic v(d1)=0.5 v(d2)=0.5
vgate rise g 0
xgate 0 g 0 0 sky130_fd_pr__nfet_01v8_lvt w={finger} l={l} ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
vdrain rise d 0
xdrain d 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={finger} l={l} ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
.ends

.subckt p_figures vdd gate step rise fall l=0.6
vcurrent dc 0 0
xcurrent dc gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={finger} l={l} ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
xload1 d1 step vdd vdd sky130_fd_pr__pfet_01v8_lvt w={finger} l={l} ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
cload1 d1 0 {load1}
xload2 d2 step vdd vdd sky130_fd_pr__pfet_01v8_lvt w={finger} l={l} ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
cload2 d2 0 {load2}
.ic v(d1)=0 v(d2)=0
vgate rise g 0
xgate vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w={finger} l={l} ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
vdrain fall d 0
xdrain d vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w={finger} l={l} ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
.ends

vdd vdd 0 {supply}
vgn gn 0 {supply}
vgp gp 0 0
vstepn stepn 0 pulse(0 {supply} 1 1p 1p 1 2)
vstepp stepp 0 pulse({supply} 0 1 1p 1p 1 2)
vrise rise 0 pulse(0 {supply} 10p 10p 10p 1 2)
vfall fall 0 pulse({supply} 0 10p 10p 10p 1 2)

* L = 0.5 um lies on a bin edge of both models, and so do others that the
* report marks from the kit's model file.
x1 vdd gn stepn rise n_figures l=0.15
x2 vdd gn stepn rise n_figures l=0.25
x3 vdd gn stepn rise n_figures l=0.35
x4 vdd gn stepn rise n_figures l=0.5
x5 vdd gp stepp rise fall p_figures l=0.35
x6 vdd gp stepp rise fall p_figures l=0.45
x7 vdd gp stepp rise fall p_figures l=0.48
x8 vdd gp stepp rise fall p_figures l=0.52
x9 vdd gp stepp rise fall p_figures l=0.6
x10 vdd gp stepp rise fall p_figures l=0.65
x11 vdd gp stepp rise fall p_figures l=0.75

.control
* entry k gives the device of instance xk
set devices = ( nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt )
* The n-channel device discharges its load after a rising gate step, the
* p-channel device charges it after a falling one.
set steps = ( stepn stepn stepn stepn stepp stepp stepp stepp stepp stepp stepp )
set gate_edges = ( rise rise rise rise fall fall fall fall fall fall fall )
set load_edges = ( fall fall fall fall rise rise rise rise rise rise rise )
set rows = ( 1 2 3 4 5 6 7 8 9 10 11 )

echo "device,w_um,l_um,corner,on_current_a,off_current_a,load1_f,load2_f,t50_load1_s,t50_load2_s,gate_charge_c,gate_swing_v,diffusion_charge_c,diffusion_swing_v" > devices.csv

* Figures pass from one analysis to the next as variables, since each
* analysis makes a plot of its own. A failed measure leaves its field empty.
foreach row $rows
  set instance = m.x{$row}.xcurrent.msky130_fd_pr__$devices[$row]
  let width = @{$instance}[w] * 1e6
  let length = @{$instance}[l] * 1e6
  set width = "$&width"
  set length = "$&length"
  echo "figures of x$row, $devices[$row] at l = $length um"
  let supply = @vdd[dc]
  set supply = "$&supply"

  * currents, on then off
  alter vgn dc = $supply
  alter vgp dc = 0
  op
  let on = abs(i(v.x{$row}.vcurrent))
  set on = "$&on"
  alter vgn dc = 0
  alter vgp dc = $supply
  op
  let off = abs(i(v.x{$row}.vcurrent))
  set off = "$&off"

  * charges
  * The edges take 10 ps and the run stops 80 ps after them. Over that time
  * the leakiest drain, pfet_01v8_lvt at 0.35 um and tt 25 C, leaks about
  * 0.1% of its charge, below the three figures reported.
  tran 0.1p 100p
  meas tran gate_charge integ i(v.x{$row}.vgate) from=0 to=100p
  meas tran diffusion_charge integ i(v.x{$row}.vdrain) from=0 to=100p
  let gate_swing = v(x{$row}.g)[length(v(x{$row}.g)) - 1] - v(x{$row}.g)[0]
  let diffusion_swing = v(x{$row}.d)[length(v(x{$row}.d)) - 1] - v(x{$row}.d)[0]
  set gate_charge = "$&gate_charge"
  set gate_swing = "$&gate_swing"
  set diffusion_charge = "$&diffusion_charge"
  set diffusion_swing = "$&diffusion_swing"

  * step response
  * The run takes its time step from the constant-current estimate of the
  * discharge of load2, 200 steps to the estimate, and lasts five estimates
  * so that a slower discharge still crosses. 2500 steps to the estimate
  * moved no R by more than 0.01%.
  let load1 = @c.x{$row}.cload1[capacitance]
  let load2 = @c.x{$row}.cload2[capacitance]
  let half = $supply / 2
  let estimate = load2 * half / $on
  let step = estimate / 200
  let start = 10 * step
  let stop = start + 5 * estimate
  set load1 = "$&load1"
  set load2 = "$&load2"
  set half = "$&half"
  alter @vstepn[pulse] = [ 0 $supply $&start 1p 1p 1 2 ]
  alter @vstepp[pulse] = [ $supply 0 $&start 1p 1p 1 2 ]
  tran $&step $&stop
  meas tran t50_load1 trig v($steps[$row]) val=$half $gate_edges[$row]=1 targ v(x{$row}.d1) val=$half $load_edges[$row]=1
  meas tran t50_load2 trig v($steps[$row]) val=$half $gate_edges[$row]=1 targ v(x{$row}.d2) val=$half $load_edges[$row]=1
  echo "$devices[$row],$width,$length,$corner,$on,$off,$load1,$load2,$&t50_load1,$&t50_load2,$gate_charge,$gate_swing,$diffusion_charge,$diffusion_swing" >> devices.csv
  destroy all
end
.endc

.end
