rajo open-loop gain, unity-gain frequency and phase margin
.include $ROOT/spice/rajo.spice
.include $ROOT/benches/lib/nodeset.spice
.include $ROOT/benches/lib/gain2.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vsp srcp 0 dc 0.3 ac 0.5
vsn srcn 0 dc 0.3 ac -0.5
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
* the loop stays closed; the gain is taken between the macro's own pins, as loaded by the network
ac dec 40 1 3g
write openloop.raw v(outp) v(outn) v(inp) v(inn)
let a = (v(outp)-v(outn))/(v(inp)-v(inn))
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac gain_db find adb at=10
meas ac ugf_hz when adb=0
meas ac phase_ugf find aph when adb=0
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
