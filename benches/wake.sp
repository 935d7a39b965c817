rajo wake-up from power-down
.include $ROOT/spice/rajo.spice
.include $ROOT/benches/lib/gain2.spice
.param tpd=1u
.csparam vsupply={vdd}

vdd vdd 0 {vdd}
vpdsrc pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd pdsrc pd 1k
* input for a 200 mV differential output
vsp srcp 0 0.249
vsn srcn 0 0.351
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.2n 6u 0 1n
write wake.raw v(outp) v(outn) v(pd)
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
meas tran vod_final avg vod from=5.5u to=6u
meas tran vocm_final avg vocm from=5.5u to=6u
let dod = abs(vod - vod_final)
let docm = abs(vocm - vocm_final)
meas tran t_od when dod=1m cross=last from=1u
meas tran t_cm when docm=10m cross=last from=1u
let wake_us = (max(t_od, t_cm) - 1.0005e-6)*1e6
* a macro that wakes to the wrong output has not woken
let vmid = vsupply/2
if abs(vod_final - 0.2) > 0.01 or abs(vocm_final - vmid) > 0.025
  let wake_us = 100
end
echo "vod_final_v = $&vod_final"
echo "wake_us = $&wake_us"
.include $ROOT/benches/lib/wells.control
.endc
.end
