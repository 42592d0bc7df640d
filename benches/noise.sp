CRIVET output noise from 10 Hz to 100 kHz
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.param vdd=3.3 vddd=1.2
.include parts/board.inc
.include parts/pins.inc
.include parts/nodeset.inc
.control
* The supply source needs an AC value to be named as the noise input.
alter VDDS acmag=1
op
let vref_v = v(vref)
set vref_text = "$&vref_v"
noise v(vref) VDDS dec 20 10 100k 1
setplot noise2
let vn_uvrms = onoise_total*1e6

* An operating point at rest in a false state is silent, so the state is checked.
if abs($vref_text - 1.2) gt 0.06
  echo the operating point is not the working state
  let vn_uvrms = 1e6
end
print vn_uvrms
.endc
.end
