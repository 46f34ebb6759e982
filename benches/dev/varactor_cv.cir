* Varactor C-V for CC, ss

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss

* Gate on the swept source, well and substrate on ground
VG G 0 dc 0 ac 1
XC G 0 0 sky130_fd_pr__cap_var_lvt w=5 l=1 vm=1

.control
set num_threads=1

* Take C from the current at 1 kHz, at 0.25 V, 0.4 V and 1.0 V
alter vg dc=0.25
ac lin 1 1e3 1e3
let c_025 = abs(imag(i(vg))) / (2 * pi * 1e3)
print c_025
alter vg dc=0.4
ac lin 1 1e3 1e3
let c_040 = abs(imag(i(vg))) / (2 * pi * 1e3)
print c_040
alter vg dc=1.0
ac lin 1 1e3 1e3
let c_100 = abs(imag(i(vg))) / (2 * pi * 1e3)
print c_100
let share_025 = ac1.c_025 / c_100
let share_040 = ac2.c_040 / c_100
print share_025
print share_040
.endc
.end
