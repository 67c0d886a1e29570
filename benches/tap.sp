* ovel_lv well and substrate ties of ovel_lv__tapvpwrvgnd_1

* The deck includes no netlist of the tap. signoff supplies its extraction,
* and make tap_own puts Magic's own extraction ahead of this deck.

.param vdd=0.5
.param force=1u

vpwr vpwr 0 {vdd}
ipb vpwr vpb {force}
inb 0 vnb {force}
xtap 0 vnb vpb vpwr ovel_lv__tapvpwrvgnd_1

* Without a tie a well has no DC path, and ngspice then gives it some
* voltage with no warning. These resistors make such a well read 1 Gohm.
rpb vpb vpwr 1e9
rnb vnb 0 1e9

.control
op
let vpb_ohms = (v(vpb) - v(vpwr)) / @ipb[dc]
let vnb_ohms = v(vnb) / @inb[dc]
let tie_ohms = vpb_ohms
if vnb_ohms > vpb_ohms
  let tie_ohms = vnb_ohms
end
echo "vpb_ohms = $&vpb_ohms"
echo "vnb_ohms = $&vnb_ohms"
echo "tie_ohms = $&tie_ohms"
.endc

.end
