* Pixel loop peaking at 1 nA, tt

.control
set num_threads=1

* Copy the pixel with a sense source in series with the MI drain
shell mkdir -p ../../build/benches
shell cp ../../cells/bgmi_pixel.spice ../../build/benches/loop_pixel.spice
shell sed -i -e "/^XMI DIN /i VMI DIN DMI 0" -e "s/^XMI DIN /XMI DMI /" ../../build/benches/loop_pixel.spice
source loop_1n.spice

* Sweep and normalise both currents to 10 Hz
ac dec 50 10 10meg
let out = mag(i(vint))
let mi = mag(i(v.x1.vmi))
let out_db = db(out / out[0])
let mi_db = db(mi / mi[0])

* Report the peaking
meas ac peak_out_db max out_db
meas ac peak_mi_db max mi_db
.endc
.end
