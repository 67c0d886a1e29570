ovel_lv model library load time

.include corner.spice

.control
quit
.endc

.end
