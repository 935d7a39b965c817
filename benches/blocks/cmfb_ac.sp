cmfb tailwell pole and common-mode transfer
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
vocm ocm 0 {vdd/2} ac 1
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
iprobe 0 tailwell dc 0 ac 0

* second copy with 150 fF and no first-stage tail, for the external-load pole alone
x2 vdd 0 outp outn vcm tailwell2 vbp vbt vbn pd pdb rajo_cmfb
ctailwell2 tailwell2 0 150f
iprobe2 0 tailwell2 dc 0 ac 0

.control
set num_threads=1

* transfer from output common mode to tailwell
ac dec 50 1k 1g
let gain = mag(v(tailwell))
let gain_low = gain[0]
echo "g_at_vcm_ac = $&gain_low"
let corner = gain_low / sqrt(2)
meas ac pole_hz when gain=$&corner fall=1
let pole_mhz = pole_hz / 1e6
echo "pole_mhz = $&pole_mhz"

* impedance seen at tailwell, 150 fF of first-stage load included
alter vocm ac = 0
alter iprobe ac = 1
ac dec 50 1k 1g
let z = mag(v(tailwell))
let r_kohm = z[0] / 1000
echo "r_tailwell_kohm = $&r_kohm"
let zcorner = z[0] / sqrt(2)
meas ac zpole_hz when z=$&zcorner fall=1
let zpole_mhz = zpole_hz / 1e6
echo "zpole_mhz = $&zpole_mhz"
let c_ff = 1e15 / (2 * 3.14159265 * z[0] * zpole_hz)
echo "c_tailwell_ff = $&c_ff"

alter iprobe ac = 0
alter iprobe2 ac = 1
ac dec 50 1k 1g
let z2 = mag(v(tailwell2))
let z2corner = z2[0] / sqrt(2)
meas ac zpole150_hz when z2=$&z2corner fall=1
let zpole150_mhz = zpole150_hz / 1e6
echo "pole_150ff_mhz = $&zpole150_mhz"
.endc
.end
