* bins of the report's cases, in the form of the kit's model file

.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_01v8_lvt  d g s b ncase_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8_lvt

.model ncase_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ vth0 = 0.4

.model ncase_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5

* a wider bin whose lmin is a length that the narrow bins hold inside
.model ncase_model.3 nmos
+ level = 54 lmin = 3.5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 7E-6 version = 4.5

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b pcase_model l = {l} w = {w}
.ends sky130_fd_pr__pfet_01v8_lvt

.model pcase_model.1 pmos
+ level = 54 lmin = 3.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5

.model pcase_model.2 pmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5

.subckt  sky130_fd_pr__pfet_01v8_garbled  d g s b  mult=1
Msky130_fd_pr__pfet_01v8_garbled  d g s b gcase_model l = {l} w = {w}
.ends sky130_fd_pr__pfet_01v8_garbled

.model gcase_model.1 pmos
+ level = 54 lmin = 3.5E-7 lmax = 5E-7 wmin = 4.2.0E-7
+ wmax = 5.5E-7 version = 4.5
