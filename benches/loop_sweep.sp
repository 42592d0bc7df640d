CRIVET loop broken at the follower gate, sign of B minus the tap over VREF
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/cells/all.spice
.param vdd=3.3 i4_off=0

.include parts/code16.inc

* CORE WITH THE LOOP OPEN
* The follower gate is driven from outside, and the amplifier only loads B and the tap.
.include parts/core_leaves.inc
xamp tap b amp_out d1 pbias vdd 0 error_amp
CAMP amp_out 0 1p
xbuf g vref irep nbias pbias vdd 0 out_follower
VG g_source 0 0
RG g_source g 1k
xbias pbias nbias irep z i4_n vdd 0 bias_mirror
VI4 i4_n 0 {i4_off*vdd}
.control
* With I4 on, B rises above the tap at low VREF: the highest such VREF is the false rest point the start-up must clear.
dc VG 0 3.3 0.005
let difference_mv = (v(b) - v(tap))*1000
let trapped = (difference_mv gt 0) * (v(vref) lt 1.1)
let trap_top_v = vecmax(trapped * v(vref))
set trap_text = "$&trap_top_v"

* With I4 off, B must sit below the tap between 0.6 V and 1.1 V, so the loop rises by itself.
alterparam i4_off=1
reset
dc VG 0 3.3 0.005
let difference_mv = (v(b) - v(tap))*1000
let window = (v(vref) gt 0.6) * (v(vref) lt 1.1)
let rise_margin_mv = -vecmax(window * difference_mv - (1 - window)*1000)
let trap_top_v = $trap_text
print trap_top_v rise_margin_mv
.endc
.end
