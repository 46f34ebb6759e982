* BGMI slice loop: peaking of the current from the detector to the mirror output

* Supplies and row levels
VDD VDD 0 {vdd}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
IBIAS VDD IBIAS 10n

* Detector at the row's current with a unit ac current
.param iin=1n
VDET VDET 0 1.1
IDET VDET IN dc {iin} ac 1
RDET VDET IN 1G
CDET VDET IN 0.5p

* Pixel out of reset and unselected, INT held mid-window
VRSTB RSTB 0 {vdd}
VSELB SELB 0 {vdd}
VINT INT 0 0.7
XDUT IN INT COL SELB RSTB IBIAS VCOM VRST VDD VSS bgmi_slice
RCOL COL 0 1G

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1

* Sweep the transfer and refer it to its value at 1 Hz
ac dec 100 1 100meg
let out = mag(i(vint))
let gain = out[0]
let ratio = out / gain
let peak = db(vecmax(ratio))

* Refuse a transfer that does not start at the mirror's gain, because a
* pixel with a broken operating point would read near 0 dB of peaking
if abs(gain - 1) > 0.01
  echo "Error: the transfer at 1 Hz is $&gain, not the mirror's gain of 1"
end
echo "peaking_db = $&peak"
echo "gain_1hz = $&gain"

* Find the bandwidth, where the transfer falls 3 dB under its value at 1 Hz
meas ac f3db_hz when ratio=0.70710678 fall=last
.endc
.end
