* ovel_lv FO4 stage of ovel_lv__inv_1 against sky130_fd_sc_hd__inv_1, both extracted

.include $ROOT/build/extracted/ovel_lv__inv_1.spice
.include $ROOT/build/extracted/sky130_fd_sc_hd__inv_1.spice

.param vdd=0.5

* an inverter and the four that it drives
.subckt ovel_load a vpwr vgnd
xgate a vgnd vgnd vpwr vpwr y ovel_lv__inv_1
xfan1 y vgnd vgnd vpwr vpwr f1 ovel_lv__inv_1
xfan2 y vgnd vgnd vpwr vpwr f2 ovel_lv__inv_1
xfan3 y vgnd vgnd vpwr vpwr f3 ovel_lv__inv_1
xfan4 y vgnd vgnd vpwr vpwr f4 ovel_lv__inv_1
.ends

.subckt hd_load a vpwr vgnd
xgate a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
xfan1 y vgnd vgnd vpwr vpwr f1 sky130_fd_sc_hd__inv_1
xfan2 y vgnd vgnd vpwr vpwr f2 sky130_fd_sc_hd__inv_1
xfan3 y vgnd vgnd vpwr vpwr f3 sky130_fd_sc_hd__inv_1
xfan4 y vgnd vgnd vpwr vpwr f4 sky130_fd_sc_hd__inv_1
.ends

* The chains are those of bench fo4. The stage under test takes its VPWR
* from the port stage, which the top level meters. Its n-well stays on vpwr.
.subckt ovel_chain in vpwr stage vgnd
xshape1 in vgnd vgnd vpwr vpwr b ovel_lv__inv_1
xside1 b vpwr vgnd ovel_load
xside2 b vpwr vgnd ovel_load
xside3 b vpwr vgnd ovel_load
xshape2 b vgnd vgnd vpwr vpwr a ovel_lv__inv_1
xside4 a vpwr vgnd ovel_load
xside5 a vpwr vgnd ovel_load
xside6 a vpwr vgnd ovel_load
xdut a vgnd vgnd vpwr stage y ovel_lv__inv_1
xload1 y vpwr vgnd ovel_load
xload2 y vpwr vgnd ovel_load
xload3 y vpwr vgnd ovel_load
xload4 y vpwr vgnd ovel_load
.ends

.subckt hd_chain in vpwr stage vgnd
xshape1 in vgnd vgnd vpwr vpwr b sky130_fd_sc_hd__inv_1
xside1 b vpwr vgnd hd_load
xside2 b vpwr vgnd hd_load
xside3 b vpwr vgnd hd_load
xshape2 b vgnd vgnd vpwr vpwr a sky130_fd_sc_hd__inv_1
xside4 a vpwr vgnd hd_load
xside5 a vpwr vgnd hd_load
xside6 a vpwr vgnd hd_load
xdut a vgnd vgnd vpwr stage y sky130_fd_sc_hd__inv_1
xload1 y vpwr vgnd hd_load
xload2 y vpwr vgnd hd_load
xload3 y vpwr vgnd hd_load
xload4 y vpwr vgnd hd_load
.ends

vpwr vpwr 0 {vdd}
vovel_stage vpwr ovel_stage 0
vhd_stage vpwr hd_stage 0

* Each input waits for a second, past the end of every run, until the
* control section gives it its edges.
vovel_in ovel_in 0 pulse(0 {vdd} 1 1n 1n 1 2)
vhd_in hd_in 0 pulse(0 {vdd} 1 1n 1n 1 2)
xovel ovel_in vpwr ovel_stage 0 ovel_chain
xhd hd_in vpwr hd_stage 0 hd_chain

.control
* Each chain has a coarse run that finds its delay, and a measured run
* that takes its time step and edges from that estimate, as in bench fo4.
* Ten times the default resolution moved every printed figure by less than
* 0.04% at tt 25 C.
* Energy is the charge drawn through the VPWR pin of the stage under test
* over one rise and one fall, less that pin's leakage, times the supply. It
* holds the charge of the stage's own and wiring capacitance, the gate
* charge of its four loads, and its crossover current.
if $?resolution = 0
  set resolution = 50
end
set numdgt = 10
let supply = @vpwr[dc]
let half = supply / 2

* ovel estimate
alter @vovel_in[pulse] = [ 0 $&supply 100e-9 1e-9 1e-9 20e-6 40e-6 ]
tran 20e-9 40e-6
meas tran ovel_estimate_fall trig v(xovel.a) val=$&half rise=1 targ v(xovel.y) val=$&half fall=1
meas tran ovel_estimate_rise trig v(xovel.a) val=$&half fall=1 targ v(xovel.y) val=$&half rise=1
let estimate = (ovel_estimate_fall + ovel_estimate_rise) / 2
set estimate = $&estimate

* ovel timing
* The timing goes to the constant plot, which every later run can read.
setplot const
let step = $estimate / $resolution
let start = 5 * $estimate
let middle = 65 * $estimate
let stop = 125 * $estimate
let before_middle = 55 * $estimate
let before_stop = 115 * $estimate
let width = middle - start

* ovel measured run
alter @vovel_in[pulse] = [ 0 $&supply $&start $estimate $estimate $&width $&stop ]
tran $&step $&stop
meas tran ovel_fall trig v(xovel.a) val=$&half rise=1 targ v(xovel.y) val=$&half fall=1
meas tran ovel_rise trig v(xovel.a) val=$&half fall=1 targ v(xovel.y) val=$&half rise=1
meas tran ovel_fall_at when v(xovel.y)=$&half fall=1
meas tran ovel_rise_at when v(xovel.y)=$&half rise=1
meas tran ovel_charge_fall integ i(vovel_stage) from=$&start to=$&middle
meas tran ovel_charge_rise integ i(vovel_stage) from=$&middle to=$&stop
meas tran ovel_leakage_high avg i(vovel_stage) from=0 to=$&start
meas tran ovel_leakage_low avg i(vovel_stage) from=$&before_middle to=$&middle
meas tran ovel_leakage_end avg i(vovel_stage) from=$&before_stop to=$&stop

let leakage = ovel_leakage_high * (ovel_fall_at - start) + ovel_leakage_low * (middle - ovel_fall_at)
let leakage = leakage + ovel_leakage_low * (ovel_rise_at - middle) + ovel_leakage_end * (stop - ovel_rise_at)
let ovel_energy_fj = supply * (ovel_charge_fall + ovel_charge_rise - leakage) * 1e15
let ovel_fall_ns = ovel_fall * 1e9
let ovel_rise_ns = ovel_rise * 1e9
let ovel_delay_ns = (ovel_fall_ns + ovel_rise_ns) / 2
echo "ovel_fall_delay_ns = $&ovel_fall_ns"
echo "ovel_rise_delay_ns = $&ovel_rise_ns"
echo "ovel_delay_ns = $&ovel_delay_ns"
echo "ovel_energy_fj = $&ovel_energy_fj"
set ovel_delay_ns = $&ovel_delay_ns
set ovel_energy_fj = $&ovel_energy_fj
alter @vovel_in[pulse] = [ 0 $&supply 1 1e-9 1e-9 1 2 ]

* hd estimate
* At ss -40 C the kit's inverter does not switch within this run. Both
* estimates then fail (the bench's may_fail), keep the zero set here, and
* the hd chain is not measured.
alter @vhd_in[pulse] = [ 0 $&supply 100e-9 1e-9 1e-9 200e-6 400e-6 ]
tran 200e-9 400e-6
let hd_estimate_fall = 0
let hd_estimate_rise = 0
meas tran hd_estimate_fall trig v(xhd.a) val=$&half rise=1 targ v(xhd.y) val=$&half fall=1
meas tran hd_estimate_rise trig v(xhd.a) val=$&half fall=1 targ v(xhd.y) val=$&half rise=1

if hd_estimate_fall > 0 & hd_estimate_rise > 0
  let estimate = (hd_estimate_fall + hd_estimate_rise) / 2
  set estimate = $&estimate

  * hd timing
  setplot const
  let step = $estimate / $resolution
  let start = 5 * $estimate
  let middle = 65 * $estimate
  let stop = 125 * $estimate
  let before_middle = 55 * $estimate
  let before_stop = 115 * $estimate
  let width = middle - start

  * hd measured run
  alter @vhd_in[pulse] = [ 0 $&supply $&start $estimate $estimate $&width $&stop ]
  tran $&step $&stop
  meas tran hd_fall trig v(xhd.a) val=$&half rise=1 targ v(xhd.y) val=$&half fall=1
  meas tran hd_rise trig v(xhd.a) val=$&half fall=1 targ v(xhd.y) val=$&half rise=1
  meas tran hd_fall_at when v(xhd.y)=$&half fall=1
  meas tran hd_rise_at when v(xhd.y)=$&half rise=1
  meas tran hd_charge_fall integ i(vhd_stage) from=$&start to=$&middle
  meas tran hd_charge_rise integ i(vhd_stage) from=$&middle to=$&stop
  meas tran hd_leakage_high avg i(vhd_stage) from=0 to=$&start
  meas tran hd_leakage_low avg i(vhd_stage) from=$&before_middle to=$&middle
  meas tran hd_leakage_end avg i(vhd_stage) from=$&before_stop to=$&stop

  let leakage = hd_leakage_high * (hd_fall_at - start) + hd_leakage_low * (middle - hd_fall_at)
  let leakage = leakage + hd_leakage_low * (hd_rise_at - middle) + hd_leakage_end * (stop - hd_rise_at)
  let hd_energy_fj = supply * (hd_charge_fall + hd_charge_rise - leakage) * 1e15
  let hd_fall_ns = hd_fall * 1e9
  let hd_rise_ns = hd_rise * 1e9
  let hd_delay_ns = (hd_fall_ns + hd_rise_ns) / 2
  echo "hd_fall_delay_ns = $&hd_fall_ns"
  echo "hd_rise_delay_ns = $&hd_rise_ns"
  echo "hd_delay_ns = $&hd_delay_ns"
  echo "hd_energy_fj = $&hd_energy_fj"

  let speedup = hd_delay_ns / $ovel_delay_ns
  let energy_ratio = $ovel_energy_fj / hd_energy_fj
  echo "speedup = $&speedup"
  echo "energy_ratio = $&energy_ratio"
else
  echo "hd chain: no edge within 400 us, so no hd figures at this corner"
end
.endc

.end
