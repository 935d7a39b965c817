cmfb common-mode shift at full differential swing
.include models.inc

vdd vdd 0 {vdd}
vfix vfix 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vcm vcm 0 {vdd/2}

* bias lines from diode-connected unit devices
ibt vbt 0 2.5u
xbt vbt vbt vfix vfix sg13_lv_pmos w=4u l=1u ng=1
ibp vbp 0 2.5u
xbp vbp vbp vfix vfix sg13_lv_pmos w=4u l=4u ng=1
ibn vfix vbn 2.5u
xbn vbn vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1

* outputs through small resistors
vocm ocm 0 {vdd/2}
vdm dm 0 0
eoutp drvp ocm dm 0 0.5
eoutn drvn ocm dm 0 -0.5
rdrvp drvp outp 1k
rdrvn drvn outn 1k

x1 vdd 0 outp outn vcm tailwell vbp vbt vbn pd pdb rajo_cmfb

* first-stage tail: 8 units b, two thirds of the width in tailwell
xtailw tdrain vbt vfix tailwell sg13_lv_pmos w=21.333u l=1u ng=5
xtaild tdrain vbt vfix vfix sg13_lv_pmos w=10.667u l=1u ng=3
vtdrain tdrain 0 0.85
ctailwell tailwell 0 150f

.control
set num_threads=1
option reltol=1e-5

* gain from a 20 mV common-mode step around vcm
op
let vmid = v(ocm)
let vup = vmid + 0.01
let vdown = vmid - 0.01
let drop = 1000 * (v(vdd) - v(tailwell))
set vmid = "$&vmid"
set vup = "$&vup"
set vdown = "$&vdown"
set drop_rest = "$&drop"
alter vocm dc = $vup
op
let drop = 1000 * (v(vdd) - v(tailwell))
set drop_up = "$&drop"
alter vocm dc = $vdown
op
let drop = 1000 * (v(vdd) - v(tailwell))
set drop_down = "$&drop"
let gain = ($drop_up - $drop_down) / 20
set gain = "$&gain"
echo "g_at_vcm = $gain"
echo "drop_rest_mv = $drop_rest"
alter vocm dc = $vmid

* 800 mVpp differential, each output 200 mV either side of vcm
dc vdm -0.4 0.4 0.01
let dropsw = 1000 * (v(vdd) - v(tailwell))
let shift = (dropsw - $drop_rest) / $gain
meas dc shift_pos_mv find shift at=0.4
meas dc shift_neg_mv find shift at=-0.4
meas dc shift_max_mv max shift
meas dc shift_min_mv min shift
wrdata swing_sweep.txt shift
.endc
.end
