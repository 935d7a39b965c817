rajo output common mode over power-up, wake-up, full swing and overload
.include $ROOT/spice/rajo.spice
.include $ROOT/benches/lib/gain2.spice
.csparam vsupply={vdd}

vdd vdd 0 pwl(0 0 1u {vdd})
vpdsrc pdsrc 0 pwl(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0)
rpd pdsrc pd 1k
* full-swing ramp from 9 us to 19 us through zero at 14 us, then overdrive up, down and both outputs high,
* then overdrive down again and hold 97% of full scale, where the low output must not stay starved
vsp srcp 0 pwl(0 0 1u 0.3 9u 0.402 19u 0.198 20u 0.3 21u 0.3 21.001u 0 23u 0 23.001u 0.3
+ 26u 0.3 26.001u 0.6 28u 0.6 28.001u 0.3 31u 0.3 31.001u {vdd} 33u {vdd} 33.001u 0.3
+ 36u 0.3 36.001u 0.6 38u 0.6 38.001u 0.397)
vsn srcn 0 pwl(0 0 1u 0.3 9u 0.198 19u 0.402 20u 0.3 21u 0.3 21.001u 0.6 23u 0.6 23.001u 0.3
+ 26u 0.3 26.001u 0 28u 0 28.001u 0.3 31u 0.3 31.001u {vdd} 33u {vdd} 33.001u 0.3
+ 36u 0.3 36.001u 0 38u 0 38.001u 0.203)
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn outp outn 0 gain2

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 44u 0 5n
write swing.raw v(outp) v(outn) v(srcp) v(srcn)
let vod = v(outp)-v(outn)
let cmout = (v(outp)+v(outn))/2 - vsupply/2
let cmerr = abs(cmout)
* windows: after power-up, over the swing, and 2 us after each overdrive ends
meas tran e_up max cmerr from=3u to=4u
meas tran e_swing max cmerr from=8u to=19u
meas tran e_high max cmerr from=25u to=26u
meas tran e_low max cmerr from=30u to=31u
meas tran e_both max cmerr from=35u to=36u
meas tran e_hold max cmerr from=40u to=44u
meas tran cm_rest avg cmout from=13.9u to=14.1u
meas tran vod_min min vod from=8u to=19u
meas tran vod_max max vod from=8u to=19u
let cm_error_mv = 1e3*max(max(max(e_up, e_swing), max(e_high, e_low)), max(e_both, e_hold))
* a swing short of 800 mVpp has not been judged over the full range
if vod_max - vod_min < 0.78
  let cm_error_mv = 1e3
end
let swing_mvpp = 1e3*(vod_max - vod_min)
echo "swing_mvpp = $&swing_mvpp"
let cm_rest_mv = 1e3*cm_rest
echo "cm_error_mv = $&cm_error_mv"
echo "cm_rest_mv = $&cm_rest_mv"
.include $ROOT/benches/lib/wells.control
.endc
.end
