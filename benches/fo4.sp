* ovel_lv FO4 stage delay of the extracted ovel_lv__inv_1

.include $ROOT/build/extracted/ovel_lv__inv_1.spice

.param vdd=0.5

* an inverter and the four that it drives
.subckt ovel_load a vpwr vgnd
xgate a vgnd vgnd vpwr vpwr y ovel_lv__inv_1
xfan1 y vgnd vgnd vpwr vpwr f1 ovel_lv__inv_1
xfan2 y vgnd vgnd vpwr vpwr f2 ovel_lv__inv_1
xfan3 y vgnd vgnd vpwr vpwr f3 ovel_lv__inv_1
xfan4 y vgnd vgnd vpwr vpwr f4 ovel_lv__inv_1
.ends

* Two stages of fanout four shape the edge at a. The stage under test, from
* a to y, drives four inverters, and each of those drives four more.
.subckt ovel_chain in vpwr vgnd
xshape1 in vgnd vgnd vpwr vpwr b ovel_lv__inv_1
xside1 b vpwr vgnd ovel_load
xside2 b vpwr vgnd ovel_load
xside3 b vpwr vgnd ovel_load
xshape2 b vgnd vgnd vpwr vpwr a ovel_lv__inv_1
xside4 a vpwr vgnd ovel_load
xside5 a vpwr vgnd ovel_load
xside6 a vpwr vgnd ovel_load
xdut a vgnd vgnd vpwr vpwr y ovel_lv__inv_1
xload1 y vpwr vgnd ovel_load
xload2 y vpwr vgnd ovel_load
xload3 y vpwr vgnd ovel_load
xload4 y vpwr vgnd ovel_load
.ends

vpwr vpwr 0 {vdd}
vin in 0 pulse(0 {vdd} 100n 1n 1n 20u 40u)
xovel in vpwr 0 ovel_chain

.control
* A stage at ss -40 C takes about 35 times as long as at tt 25 C. A coarse
* run finds the delay first, and the measured run takes its time step and
* edges from that estimate. Ten times the default resolution moved delay_ns
* by less than 0.03% at both corners.
if $?resolution = 0
  set resolution = 50
end
let supply = @vpwr[dc]
let half = supply / 2

* estimate
tran 20n 40u
meas tran estimate_fall trig v(xovel.a) val=$&half rise=1 targ v(xovel.y) val=$&half fall=1
meas tran estimate_rise trig v(xovel.a) val=$&half fall=1 targ v(xovel.y) val=$&half rise=1
let estimate = (estimate_fall + estimate_rise) / 2

* measured run
let step = estimate / $resolution
let start = 5 * estimate
let width = 60 * estimate
let stop = 125 * estimate
alter @vin[pulse] = [ 0 $&supply $&start $&estimate $&estimate $&width $&stop ]
tran $&step $&stop
meas tran fall trig v(xovel.a) val=$&half rise=1 targ v(xovel.y) val=$&half fall=1
meas tran rise trig v(xovel.a) val=$&half fall=1 targ v(xovel.y) val=$&half rise=1

let fall_ns = fall * 1e9
let rise_ns = rise * 1e9
let delay_ns = (fall_ns + rise_ns) / 2
echo "fall_delay_ns = $&fall_ns"
echo "rise_delay_ns = $&rise_ns"
echo "delay_ns = $&delay_ns"
.endc

.end
