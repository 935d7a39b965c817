cmfb dc transfer, clamp and operating point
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

* rest
op
let drop = 1000 * (v(vdd) - v(tailwell))
let idd = -1e6 * i(vdd)
let iref = 1e6 * @n.x1.xmdiode.nsg13_lv_nmos[ids]
echo "drop_rest_mv = $&drop"
echo "idd_ua = $&idd"
echo "iref_ua = $&iref"
let vsupply = v(vdd)
set vsupply = "$&vsupply"

* operating point table
foreach dev mtailp mtailswp mstarvp mtailn mtailswn mstarvn msensep msensen mref1 mref2 mlimit mgl mrep mrepc mx mrepsrc mlb mlowsrcp mlowsrcn mthrsrc mcmptail mgainsrc mthrp mcmpp mcmpn mcmpr
  let id = 1e6 * @n.x1.x{$dev}.nsg13_lv_pmos[ids]
  let vd = @n.x1.x{$dev}.nsg13_lv_pmos[vds]
  let vs = @n.x1.x{$dev}.nsg13_lv_pmos[vdss]
  echo "op $dev id_ua $&id vds $&vd vdsat $&vs"
end
foreach dev mdiode mmirror mcasc mx0 mxd mxq mxqc mrepsink mrepsinkc mrepcasc mrepdiode mlbc mlbd mlowp mlown mthrn mthrsink mcmpdiode mcmpout mgain
  let id = 1e6 * @n.x1.x{$dev}.nsg13_lv_nmos[ids]
  let vd = @n.x1.x{$dev}.nsg13_lv_nmos[vds]
  let vs = @n.x1.x{$dev}.nsg13_lv_nmos[vdss]
  echo "op $dev id_ua $&id vds $&vd vdsat $&vs"
end
echo "op nodes tailp $&v(x1.tailp) sensep $&v(x1.sensep) refs1 $&v(x1.refs1) ref $&v(x1.ref) kc $&v(x1.kc) kd $&v(x1.kd) vc $&v(x1.vc) gl $&v(x1.gl) rw $&v(x1.rw) x $&v(x1.x) xr $&v(x1.xr) n1 $&v(x1.n1) cg $&v(x1.cg) pg $&v(x1.pg) lowp $&v(x1.lowp) en $&v(x1.en)"
let drop_replica = 1000 * (v(vdd) - v(x1.rw))
echo "drop_replica_mv = $&drop_replica"

* gain at vcm, from a sweep downwards so the detector stays on
dc vocm $vsupply 0.34 -0.002
let dropsw = 1000 * (v(vdd) - v(tailwell))
let gain = deriv(dropsw) / 1000
meas dc g_at_vcm find gain when v(ocm)=0.6
meas dc drop_max_mv max dropsw
meas dc drop_at_vdd_mv find dropsw at=$vsupply
meas dc drop_at_035_mv find dropsw when v(ocm)=0.35
wrdata dc_sweep.txt dropsw gain

* outputs below the detector threshold: pairs starved and no drop, so the outputs can rise
alter vocm dc = 0.15
op
let drop0 = 1000 * (v(vdd) - v(tailwell))
let iref0 = 1e6 * @n.x1.xmdiode.nsg13_lv_nmos[ids]
echo "drop_not_ready_mv = $&drop0"
echo "iref_not_ready_ua = $&iref0"

* power-down: bias lines at their rails, vcm and outputs at vss
alter vpd dc = $vsupply
alter vpdb dc = 0
alter ibt dc = 0
alter ibp dc = 0
alter ibn dc = 0
alter vcm dc = 0
alter vocm dc = 0
op
let idd_pd = -1e9 * i(vdd)
echo "idd_pd_na = $&idd_pd"
echo "pd nodes tailwell $&v(tailwell) tailp $&v(x1.tailp) sensep $&v(x1.sensep) ref $&v(x1.ref) kc $&v(x1.kc) kd $&v(x1.kd) vc $&v(x1.vc) gl $&v(x1.gl) rw $&v(x1.rw) x $&v(x1.x) xr $&v(x1.xr) ixd $&v(x1.ixd) n1 $&v(x1.n1) nb $&v(x1.nb) gq $&v(x1.gq) lowp $&v(x1.lowp) bothb $&v(x1.bothb) thra $&v(x1.thra) thrb $&v(x1.thrb) cmpx $&v(x1.cmpx) notready $&v(x1.notready) en $&v(x1.en) enb $&v(x1.enb)"
.endc
.end
