rajo 400 mV output step in the gain of -2, and the loop's phase margin
.include $ROOT/spice/rajo.spice
.include $ROOT/benches/lib/nodeset.spice
.include $ROOT/benches/lib/gain2.spice
.param vstep=0.204 tstep=1.5u

vdd vdd 0 {vdd}
vpd pd 0 0
* input difference from +vstep/2 to -vstep/2, so the output goes from -200 mV to +200 mV
vsp srcp 0 pwl(0 {0.3+vstep/4} {tstep} {0.3+vstep/4} {tstep+1n} {0.3-vstep/4})
vsn srcn 0 pwl(0 {0.3-vstep/4} {tstep} {0.3-vstep/4} {tstep+1n} {0.3+vstep/4})
xdut vdd 0 inp inn outp outn pd rajo
xnet srcp srcn inp inn xoutp xoutn 0 gain2

* loop break for double injection, a short in the transient
vzp xoutp outp dc 0 ac 0
vzn xoutn outn dc 0 ac 0
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.1n 2.5u 0 0.5n
write step.raw v(outp) v(outn) v(srcp)
let vod = v(outp)-v(outn)
meas tran vod_before avg vod from=1.2u to=1.5u
meas tran vod_final avg vod from=2.3u to=2.5u
let band = 4e-4
let err = abs(vod - vod_final)
meas tran t_last when err=band cross=last from=1.5u
let step_v = vod_final - vod_before
let settle_ns = (t_last - 1.5e-6)*1e9
* a macro that gives the wrong step has not settled at all
if abs(step_v - 0.4) > 0.02
  let settle_ns = 1e4
end
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"

* loop gain by voltage, then current injection
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 40 1k 3g
let tv = -(v(outp)-v(outn))/(v(xoutp)-v(xoutn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 40 1k 3g
let tv = ac1.tv
let il = -(i(vzp)-i(vzn))
let ti = -(il - 2)/il
let loop = (tv*ti - 1)/(tv + ti + 2)
write loop.raw loop
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac loop_ugf_hz when loopdb=0
meas ac loop_phase find loopph when loopdb=0
let loop_pm_deg = 180 + loop_phase
echo "loop_pm_deg = $&loop_pm_deg"
.endc
.end
