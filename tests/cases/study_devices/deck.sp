ovel_lv device figures of the report's cases

.subckt n_figures vdd gate step rise l=0.35
xcurrent dc gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l={l}
.ends

.subckt p_figures vdd gate step rise fall l=0.6
xcurrent dc gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l={l}
.ends

x1 vdd gn stepn rise n_figures l=0.35
x2 vdd gp stepp rise fall p_figures l=0.6

.end
