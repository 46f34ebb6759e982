* Row follower loop gain with 8 pixels, tt

.control
set num_threads=1

* Copy the row half with MSINK's gate broken out of FX: a large L closes the
* loop at dc and a large C feeds the test source into the gate
shell mkdir -p ../../build/benches
shell cp ../../cells/bgmi_rowhalf.spice ../../build/benches/fvf_rowhalf.spice
shell sed -i -e "s/^XMSINK VZ FX /XMSINK VZ FXG /" -e "/^.ends/i LBREAK FX FXG 1e9" -e "/^.ends/i CBREAK FXG FXI 1e9" -e "/^.ends/i VTEST FXI VSS dc 0 ac 1" ../../build/benches/fvf_rowhalf.spice
source fvf_loop.spice

* Loop gain seen from MSINK's gate
ac dec 20 10 100meg
let loop = -v(x1.fx) / v(x1.fxg)
let loop_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find phase when loop_db=0 fall=1
let margin = 180 + phase_deg
echo "margin_deg = $&margin"
.endc
.end
