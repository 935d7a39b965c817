rajo_bias wake-up after pd falls
.include models.inc

vdd vdd 0 {vdd}
vfix vfix 0 {vdd}
vpd pdin 0 pulse({vdd} 0 100n 1n 1n 10u 20u)
rpd pdin pd 1k
x1 vdd 0 pd pdb vbp vbt vbpc vbn vbnc vcm rajo_bias

* unit devices of the other blocks
xa a vbp vfix vfix sg13_lv_pmos w=4u l=4u ng=1
va a 0 {vdd-0.3}
xb b vbt vfix vfix sg13_lv_pmos w=4u l=1u ng=1
vb b 0 {vdd-0.3}
xn n vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1
vn vfix n {vdd-0.3}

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
tran 1n 3u

let ia=i(va)
let ib=i(vb)
let in=i(vn)
meas tran wake_ia find ia at=2.9u
meas tran wake_ib find ib at=2.9u
meas tran wake_in find in at=2.9u
meas tran wake_vcm find v(vcm) at=2.9u

* a dead bias is reported as a negative settling time
let settle_a_ns=-1
let settle_b_ns=-1
let settle_n_ns=-1
let settle_vcm_ns=-1
if wake_ia > 0.5e-6
  let error=abs(ia/wake_ia-1)
  meas tran cross_a when error=0.01 cross=last
  let settle_a_ns=(cross_a-100n)*1e9
end
if wake_ib > 0.5e-6
  let error=abs(ib/wake_ib-1)
  meas tran cross_b when error=0.01 cross=last
  let settle_b_ns=(cross_b-100n)*1e9
end
if wake_in > 0.5e-6
  let error=abs(in/wake_in-1)
  meas tran cross_n when error=0.01 cross=last
  let settle_n_ns=(cross_n-100n)*1e9
end
if wake_vcm > 0.1
  let error=abs(v(vcm)/wake_vcm-1)
  meas tran cross_vcm when error=0.01 cross=last
  let settle_vcm_ns=(cross_vcm-100n)*1e9
end
let settle_ns=max(max(settle_a_ns, settle_b_ns), settle_n_ns)

echo "settle_a_ns = $&settle_a_ns"
echo "settle_b_ns = $&settle_b_ns"
echo "settle_n_ns = $&settle_n_ns"
echo "settle_vcm_ns = $&settle_vcm_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
