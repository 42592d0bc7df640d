CRIVET gain from the amplifier input to VREF, by a 1 mV step in series with the tap
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/cells/all.spice
.param vdd=3.3 offset=0

.include parts/code16.inc

* CORE WITH AN OFFSET SOURCE
* The leaves of crivet_core are placed here so that a source can stand in series with the amplifier input.
.include parts/core_leaves.inc
VOFFSET tap tap_shifted dc {offset}
xamp tap_shifted b g d1 pbias vdd 0 error_amp
xbuf g vref irep nbias pbias vdd 0 out_follower
xbias pbias nbias irep z i4_n vdd 0 bias_mirror
xstart vref d1 run run_n i4_n pbias nbias vdd 0 startup
.nodeset v(vref)=1.2 v(g)=2.1 v(x)=1.03 v(b)=0.61 v(tap)=0.61 v(c)=0.52 v(z)=0.63 v(run)={vdd} v(run_n)=0 v(i4_n)=0
+ v(pbias)={vdd-1.03} v(nbias)=0.88 v(xstart.vcas)=2 v(xstart.good)={vdd}

.control
op
let vref_zero = v(vref)
set vref_text = "$&vref_zero"
alterparam offset=1m
reset
op
let offset_gain = abs(v(vref) - $vref_text)/1m

* Both operating points must be the working state.
if abs($vref_text - 1.2) gt 0.06
  echo the operating point is not the working state
  let offset_gain = 0
end
print offset_gain
.endc
.end
