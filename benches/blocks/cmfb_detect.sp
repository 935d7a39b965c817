cmfb wake-up detector thresholds, supply ramps and well forward bias
.include models.inc

* one copy of the block with its own supply, bias lines and first-stage tail load
.subckt fixture sup outp outn
vpd pd 0 0
bvcm vcm 0 v = v(sup) / 2
bbt vbt 0 i = 2.5u * min(1, max(0, v(sup) - 0.5) / 0.4)
xbt vbt vbt sup sup sg13_lv_pmos w=4u l=1u ng=1
bbp vbp 0 i = 2.5u * min(1, max(0, v(sup) - 0.5) / 0.4)
xbp vbp vbp sup sup sg13_lv_pmos w=4u l=4u ng=1
bbn 0 vbn i = 2.5u * min(1, max(0, v(sup) - 0.5) / 0.4)
xbn vbn vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1
x1 sup 0 outp outn vcm tailwell vbp vbt vbn pd sup rajo_cmfb
xtailw tdrain vbt sup tailwell sg13_lv_pmos w=21.333u l=1u ng=5
xtaild tdrain vbt sup sup sg13_lv_pmos w=10.667u l=1u ng=3
btdrain tdrain 0 v = min(0.85, v(sup) * 0.7)
ctailwell tailwell 0 150f
.ends

* thresholds: both outputs rise and fall slowly, then outp alone falls to vss
vsupa supa 0 {vdd}
vouta drva 0 pwl(0 0 20u {vdd/2} 25u {vdd/2} 45u 0 46u 0 48u {vdd/2} 50u {vdd/2} 70u 0 72u 0 74u {vdd/2})
voutb drvb 0 pwl(0 0 20u {vdd/2} 25u {vdd/2} 45u 0 46u 0 48u {vdd/2})
rpa drva outpa 1k
rna drvb outna 1k
xa supa outpa drva fixture

* supply ramp in 1 us, outputs held at vss for 10 us, then rising
vsupb supb 0 pwl(0 0 5u 0 6u {vdd})
voutc drvc 0 pwl(0 0 16u 0 26u {vdd/2})
xb supb drvc drvc fixture

* supply ramp in 1 us, outputs tracking half the supply
vsupc supc 0 pwl(0 0 5u 0 6u {vdd})
xc supc outc outc fixture
eoutc outc 0 supc 0 0.5

* supply ramp in 100 us, outputs held at vss until 110 us
vsupd supd 0 pwl(0 0 5u 0 105u {vdd})
voutd drvd 0 pwl(0 0 110u 0 130u {vdd/2})
xd supd drvd drvd fixture

* supply ramp in 100 us, outputs tracking half the supply
vsupe supe 0 pwl(0 0 5u 0 105u {vdd})
xe supe oute oute fixture
eoute oute 0 supe 0 0.5

* overdrive while awake: outp falls from vcm to vss in 50 ns and returns
vsupf supf 0 {vdd}
voutf drvf 0 pwl(0 {vdd/2} 20u {vdd/2} 20.05u 0 25u 0 25.05u {vdd/2})
vcmf drvfn 0 {vdd/2}
xf supf drvf drvfn fixture

.control
set num_threads=1
option method=gear reltol=1e-4
save all
save @n.xf.x1.xmtailswp.nsg13_lv_pmos[ids] @n.xf.x1.xmtailswn.nsg13_lv_pmos[ids]
save @n.xa.x1.xmtailswp.nsg13_lv_pmos[ids] @n.xa.x1.xmtailswn.nsg13_lv_pmos[ids] @n.xb.x1.xmtailswp.nsg13_lv_pmos[ids] @n.xb.x1.xmtailswn.nsg13_lv_pmos[ids] @n.xc.x1.xmtailswp.nsg13_lv_pmos[ids] @n.xc.x1.xmtailswn.nsg13_lv_pmos[ids]
save @n.xd.x1.xmtailswp.nsg13_lv_pmos[ids] @n.xd.x1.xmtailswn.nsg13_lv_pmos[ids] @n.xf.x1.xmtailswp.nsg13_lv_pmos[ids] @n.xf.x1.xmtailswn.nsg13_lv_pmos[ids] @n.xe.x1.xmtailswp.nsg13_lv_pmos[ids] @n.xe.x1.xmtailswn.nsg13_lv_pmos[ids]
save @n.xa.x1.xmthrsrc.nsg13_lv_pmos[ids] @n.xa.x1.xmcmptail.nsg13_lv_pmos[ids] @n.xa.x1.xmgainsrc.nsg13_lv_pmos[ids]
tran 20n 150u

meas tran on_threshold find v(outpa) when v(xa.x1.en)=0.6 rise=1
meas tran off_threshold find v(outpa) when v(xa.x1.en)=0.6 fall=1
meas tran off_single find v(outpa) when v(xa.x1.en)=0.6 fall=2
let on_mv = 1000 * on_threshold
let off_mv = 1000 * off_threshold
let single_mv = 1000 * off_single
echo "detect_on_mv = $&on_mv"
echo "detect_off_mv = $&off_mv"
echo "detect_off_single_mv = $&single_mv"

* tail current while either output is below 0.15 V, and forward bias of every n-well
* (highest p+ diffusion minus the well), for every copy, the replica wells included
let fwd = 0 * time - 1
let low = (v(outpa) lt 0.15) | (v(outna) lt 0.15)
let ilow = 1e9 * vecmax((@n.xa.x1.xmtailswp.nsg13_lv_pmos[ids] + @n.xa.x1.xmtailswn.nsg13_lv_pmos[ids]) * low)
echo "tail_when_low_na_a = $&ilow"
let worst = max(v(xa.x1.sensep) - v(outpa), v(xa.x1.sensen) - v(outna))
let worst = max(worst, max(max(v(xa.x1.refs1), v(xa.x1.refs2)), v(xa.x1.ref)) - v(xa.vcm))
let worst = max(worst, v(xa.x1.kd) - v(xa.tailwell))
let worst = max(worst, max(v(supa) - v(xa.x1.rw), v(xa.x1.x) - v(xa.x1.xr)))
let worst = max(worst, max(max(max(v(xa.x1.tailp), v(xa.x1.tailn)), max(v(xa.x1.tailswp), v(xa.x1.tailswn))), max(v(xa.x1.kc), v(xa.x1.vc))) - v(supa))
let worst = max(worst, max(max(v(xa.x1.cmps), v(xa.x1.cmpx)), max(v(xa.x1.notready), v(xa.tailwell))) - v(supa))
let fwd = max(fwd, worst)
let copymax = 1000 * vecmax(worst)
echo "well_fwd_mv_a = $&copymax"

let low = (v(drvc) lt 0.15) | (v(drvc) lt 0.15)
let ilow = 1e9 * vecmax((@n.xb.x1.xmtailswp.nsg13_lv_pmos[ids] + @n.xb.x1.xmtailswn.nsg13_lv_pmos[ids]) * low)
echo "tail_when_low_na_b = $&ilow"
let worst = max(v(xb.x1.sensep) - v(drvc), v(xb.x1.sensen) - v(drvc))
let worst = max(worst, max(max(v(xb.x1.refs1), v(xb.x1.refs2)), v(xb.x1.ref)) - v(xb.vcm))
let worst = max(worst, v(xb.x1.kd) - v(xb.tailwell))
let worst = max(worst, max(v(supb) - v(xb.x1.rw), v(xb.x1.x) - v(xb.x1.xr)))
let worst = max(worst, max(max(max(v(xb.x1.tailp), v(xb.x1.tailn)), max(v(xb.x1.tailswp), v(xb.x1.tailswn))), max(v(xb.x1.kc), v(xb.x1.vc))) - v(supb))
let worst = max(worst, max(max(v(xb.x1.cmps), v(xb.x1.cmpx)), max(v(xb.x1.notready), v(xb.tailwell))) - v(supb))
let fwd = max(fwd, worst)
let copymax = 1000 * vecmax(worst)
echo "well_fwd_mv_b = $&copymax"

let low = (v(outc) lt 0.15) | (v(outc) lt 0.15)
let ilow = 1e9 * vecmax((@n.xc.x1.xmtailswp.nsg13_lv_pmos[ids] + @n.xc.x1.xmtailswn.nsg13_lv_pmos[ids]) * low)
echo "tail_when_low_na_c = $&ilow"
let worst = max(v(xc.x1.sensep) - v(outc), v(xc.x1.sensen) - v(outc))
let worst = max(worst, max(max(v(xc.x1.refs1), v(xc.x1.refs2)), v(xc.x1.ref)) - v(xc.vcm))
let worst = max(worst, v(xc.x1.kd) - v(xc.tailwell))
let worst = max(worst, max(v(supc) - v(xc.x1.rw), v(xc.x1.x) - v(xc.x1.xr)))
let worst = max(worst, max(max(max(v(xc.x1.tailp), v(xc.x1.tailn)), max(v(xc.x1.tailswp), v(xc.x1.tailswn))), max(v(xc.x1.kc), v(xc.x1.vc))) - v(supc))
let worst = max(worst, max(max(v(xc.x1.cmps), v(xc.x1.cmpx)), max(v(xc.x1.notready), v(xc.tailwell))) - v(supc))
let fwd = max(fwd, worst)
let copymax = 1000 * vecmax(worst)
echo "well_fwd_mv_c = $&copymax"

let low = (v(drvd) lt 0.15) | (v(drvd) lt 0.15)
let ilow = 1e9 * vecmax((@n.xd.x1.xmtailswp.nsg13_lv_pmos[ids] + @n.xd.x1.xmtailswn.nsg13_lv_pmos[ids]) * low)
echo "tail_when_low_na_d = $&ilow"
let worst = max(v(xd.x1.sensep) - v(drvd), v(xd.x1.sensen) - v(drvd))
let worst = max(worst, max(max(v(xd.x1.refs1), v(xd.x1.refs2)), v(xd.x1.ref)) - v(xd.vcm))
let worst = max(worst, v(xd.x1.kd) - v(xd.tailwell))
let worst = max(worst, max(v(supd) - v(xd.x1.rw), v(xd.x1.x) - v(xd.x1.xr)))
let worst = max(worst, max(max(max(v(xd.x1.tailp), v(xd.x1.tailn)), max(v(xd.x1.tailswp), v(xd.x1.tailswn))), max(v(xd.x1.kc), v(xd.x1.vc))) - v(supd))
let worst = max(worst, max(max(v(xd.x1.cmps), v(xd.x1.cmpx)), max(v(xd.x1.notready), v(xd.tailwell))) - v(supd))
let fwd = max(fwd, worst)
let copymax = 1000 * vecmax(worst)
echo "well_fwd_mv_d = $&copymax"

let low = (v(oute) lt 0.15) | (v(oute) lt 0.15)
let ilow = 1e9 * vecmax((@n.xe.x1.xmtailswp.nsg13_lv_pmos[ids] + @n.xe.x1.xmtailswn.nsg13_lv_pmos[ids]) * low)
echo "tail_when_low_na_e = $&ilow"
let worst = max(v(xe.x1.sensep) - v(oute), v(xe.x1.sensen) - v(oute))
let worst = max(worst, max(max(v(xe.x1.refs1), v(xe.x1.refs2)), v(xe.x1.ref)) - v(xe.vcm))
let worst = max(worst, v(xe.x1.kd) - v(xe.tailwell))
let worst = max(worst, max(v(supe) - v(xe.x1.rw), v(xe.x1.x) - v(xe.x1.xr)))
let worst = max(worst, max(max(max(v(xe.x1.tailp), v(xe.x1.tailn)), max(v(xe.x1.tailswp), v(xe.x1.tailswn))), max(v(xe.x1.kc), v(xe.x1.vc))) - v(supe))
let worst = max(worst, max(max(v(xe.x1.cmps), v(xe.x1.cmpx)), max(v(xe.x1.notready), v(xe.tailwell))) - v(supe))
let fwd = max(fwd, worst)
let copymax = 1000 * vecmax(worst)
echo "well_fwd_mv_e = $&copymax"

let low = (v(drvf) lt 0.15) | (v(drvfn) lt 0.15)
let ilow = 1e9 * vecmax((@n.xf.x1.xmtailswp.nsg13_lv_pmos[ids] + @n.xf.x1.xmtailswn.nsg13_lv_pmos[ids]) * low)
echo "tail_when_low_na_f = $&ilow"
let worst = max(v(xf.x1.sensep) - v(drvf), v(xf.x1.sensen) - v(drvfn))
let worst = max(worst, max(max(v(xf.x1.refs1), v(xf.x1.refs2)), v(xf.x1.ref)) - v(xf.vcm))
let worst = max(worst, v(xf.x1.kd) - v(xf.tailwell))
let worst = max(worst, max(v(supf) - v(xf.x1.rw), v(xf.x1.x) - v(xf.x1.xr)))
let fwd = max(fwd, worst)
let copymax = 1000 * vecmax(worst)
echo "well_fwd_mv_f = $&copymax"
meas tran overdrive_off_delay trig v(drvf) val=0.2 fall=1 targ v(xf.x1.en) val=0.6 fall=1
let delay_ns = 1e9 * overdrive_off_delay
echo "overdrive_off_ns = $&delay_ns"

let well_fwd_mv = 1000 * vecmax(fwd)
echo "well_fwd_mv = $&well_fwd_mv"

* detector supply current with both outputs at rest
let idet = @n.xa.x1.xmthrsrc.nsg13_lv_pmos[ids] + @n.xa.x1.xmcmptail.nsg13_lv_pmos[ids] + @n.xa.x1.xmgainsrc.nsg13_lv_pmos[ids]
meas tran idetect avg idet from=21u to=24u
let idetect_na = 1e9 * idetect
echo "idetect_na = $&idetect_na"
.endc
.end
