ovel_lv device currents at 0.5 V

.include corner.spice

* Lower gmin so that the drain current holds no simulator conductance. At the
* default 1e-12 S it adds 1.2 pA/um to a 0.42 um drain, more than the off
* current of nfet_01v8_lvt itself.
.option gmin=1e-15

vdd vdd 0 0.5
vgn gn 0 0.5
vgp gp 0 0

* L = 0.5 um lies on a bin edge of both LVT models. ngspice takes the upper
* bin, which at ss -40 C gives the nfet 1.4% less and the pfet 3.7% more
* current than the lower one.
vd1 d1 vdd 0
x1 d1 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
vd2 d2 vdd 0
x2 d2 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
vd3 d3 vdd 0
x3 d3 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
vd4 d4 vdd 0
x4 d4 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
vd5 d5 0 0
x5 d5 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
vd6 d6 0 0
x6 d6 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
vd7 d7 0 0
x7 d7 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
vd8 d8 vdd 0
x8 d8 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
* entry k names the device of instance xk, whose drain current flows in vdk
set devices = ( nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8 nfet_01v8 )
set rows = ( 1 2 3 4 5 6 7 8 )

* on state, then off state
set figures = ( on_current off_current )
set scales = ( 1e9 1e12 )
set gates_n = ( 0.5 0 )
set gates_p = ( 0 0.5 )

echo "device,w_um,l_um,figure,corner,value" > device_iv.csv

foreach state 1 2
  alter vgn dc = $gates_n[$state]
  alter vgp dc = $gates_p[$state]
  op
  foreach row $rows
    set instance = m.x{$row}.msky130_fd_pr__$devices[$row]
    let width = @{$instance}[w] * 1e6
    let length = @{$instance}[l] * 1e6
    let value = abs(i(vd{$row})) * $scales[$state] / width
    echo "$devices[$row],$&width,$&length,$figures[$state],$corner,$&value" >> device_iv.csv
  end
end
.endc

.end
