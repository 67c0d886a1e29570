ovel_lv gate and drain of nfet_01v8_lvt at 0.42 / 0.35 um charged by a constant current

.include corner.spice
.option gmin=1e-18

* the drain geometry of the study's deck
.param drain_area=0.0588 drain_perimeter=0.70
.param source_area=0.1113 source_perimeter=1.37

* Each current runs for a little longer than its node takes to reach 0.5 V,
* so that no node is driven far past the supply.
igate 0 g pulse(0 100n 0 1p 1p 4n 1)
xgate 0 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
idrain 0 d pulse(0 10n 0 1p 1p 15n 1)
xdrain d 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}
.ic v(g)=0 v(d)=0

.control
tran 2p 20n
meas tran gate_time when v(g)=0.5 rise=1
meas tran drain_time when v(d)=0.5 rise=1
let gate = 100n * gate_time / 0.5 * 1e15 / 0.42
let diffusion = 10n * drain_time / 0.5 * 1e15 / 0.42
echo "gate_ff_per_um,diffusion_ff_per_um" > charge_current.csv
echo "$&gate,$&diffusion" >> charge_current.csv
.endc

.end
