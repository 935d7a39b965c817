rajo_bias start-up from a supply ramp with pd low
.include models.inc

.param ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vfix vfix 0 pwl(0 0 {ramp} {vdd})
vpd pdin 0 0
rpd pdin pd 1k
x1 vdd 0 pd pdb vbp vbt vbpc vbn vbnc vcm rajo_bias

* unit devices of the other blocks
xa a vbp vfix vfix sg13_lv_pmos w=4u l=4u ng=1
va a 0 0.3
xb b vbt vfix vfix sg13_lv_pmos w=4u l=1u ng=1
vb b 0 0.3
xn n vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1
vn n 0 0.3

* gate load of the other blocks
cvbp vbp 0 2p
cvbt vbt 0 2.5p
cvbn vbn 0 1p
cvbpc vbpc 0 1p
cvbnc vbnc 0 1p
cvcm vcm 0 0.3p
cpdb pdb 0 0.3p

.control
set num_threads=1
option method=gear reltol=1e-4

* 1 us ramp
alterparam ramp=1u
reset
tran 2n 4u
let ia=i(va)
let iblk=-i(vdd)
meas tran fast_ia find ia at=3.9u
meas tran fast_idd find iblk at=3.9u
let fast_settle_us=-1
if fast_ia > 0.5e-6
  let error=abs(ia/fast_ia-1)
  meas tran fast_cross when error=0.01 cross=last
  let fast_settle_us=(fast_cross-1u)*1e6
  if fast_settle_us < 0
    let fast_settle_us=0
  end
end
let fast_iu_ua=fast_ia*1e6
let fast_idd_ua=fast_idd*1e6
echo "ramp1_settle_us = $&fast_settle_us"
echo "ramp1_iu_ua = $&fast_iu_ua"
echo "ramp1_idd_ua = $&fast_idd_ua"

* 100 us ramp, where a dead bias is the usual failure
alterparam ramp=100u
reset
tran 20n 103u
let ia=i(va)
let iblk=-i(vdd)
meas tran slow_ia find ia at=102.9u
meas tran slow_idd find iblk at=102.9u
let slow_settle_us=-1
if slow_ia > 0.5e-6
  let error=abs(ia/slow_ia-1)
  meas tran slow_cross when error=0.01 cross=last
  let slow_settle_us=(slow_cross-100u)*1e6
  if slow_settle_us < 0
    let slow_settle_us=0
  end
end
let slow_iu_ua=slow_ia*1e6
let slow_idd_ua=slow_idd*1e6

echo "ramp100_settle_us = $&slow_settle_us"
echo "ramp100_iu_ua = $&slow_iu_ua"
echo "ramp100_idd_ua = $&slow_idd_ua"
.endc
.end
