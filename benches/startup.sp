rajo start-up from a supply ramp
.include $ROOT/spice/rajo.spice
.include $ROOT/benches/lib/gain2.spice
.param ramp_us=1
.csparam ramp={ramp_us} vsupply={vdd}

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vpd pd 0 0
* the sources come up with the supply, as the stage before would
vsp srcp 0 pwl(0 0 {ramp_us*1u} 0.3)
vsn srcn 0 pwl(0 0 {ramp_us*1u} 0.3)
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
option method=gear reltol=1e-4
let ramp_end = ramp*1e-6
let t_end = ramp_end + 6e-6
let t_avg = t_end - 0.5e-6
let t_step = ramp*2e-9
tran $&t_step $&t_end 0 $&t_step
let idd = -i(vdd)
let vocm = (v(outp)+v(outn))/2
meas tran idd_final avg idd from=$&t_avg to=$&t_end
meas tran vocm_final avg vocm from=$&t_avg to=$&t_end
let didd = abs(idd - idd_final)/idd_final
let docm = abs(vocm - vocm_final)
meas tran t_idd when didd=0.02 cross=last
meas tran t_cm when docm=10m cross=last
* zero where the bias had settled before the supply reached its final value
let settle_us = max(max(t_idd, t_cm) - ramp_end, 0)*1e6
* a bias that never started has nothing to settle, so it fails here
let vmid = vsupply/2
if idd_final < 50e-6 or abs(vocm_final - vmid) > 0.025
  let settle_us = 100
end
let idd_final_ua = idd_final*1e6
echo "idd_final_ua = $&idd_final_ua"
echo "settle_us = $&settle_us"
.include $ROOT/benches/lib/wells.control
.endc
.end
