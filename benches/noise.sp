CRIVET output noise from 10 Hz to 100 kHz, 1 MHz and 10 MHz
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
let dvbe_mv = (v(xdut.a) - v(xdut.c))*1000
let released = (v(xdut.xcore.run) gt @vdds[dc]/2) * (v(xdut.xcore.i4_n) lt @vdds[dc]/2)
set vref_text = "$&vref_v"
set dvbe_text = "$&dvbe_mv"
set released_text = "$&released"

* BANDS
* Each decade above 100 kHz is a run of its own, and the bands add in power, so that vn_uvrms keeps its
* own run and the two wider figures cost 20 points each.
noise v(vref) VDDS dec 20 10 100k 1
noise v(vref) VDDS dec 20 100k 1meg 1
noise v(vref) VDDS dec 20 1meg 10meg 1
setplot noise2
let vn_uvrms = noise2.onoise_total*1e6
let vn_1m_uvrms = sqrt(noise2.onoise_total^2 + noise4.onoise_total^2)*1e6
let vn_10m_uvrms = sqrt(noise2.onoise_total^2 + noise4.onoise_total^2 + noise6.onoise_total^2)*1e6

* An operating point at rest in a false state is silent, so the state is checked: output near 1.200 V,
* delta-V_BE flowing, and the start-up released with I4 on.
if abs($vref_text - 1.2) gt 0.06
  echo the operating point is not the working state
  let vn_uvrms = 1e6
  let vn_1m_uvrms = 1e6
  let vn_10m_uvrms = 1e6
end
if $dvbe_text lt 50
  echo no delta-V_BE at the operating point
  let vn_uvrms = 1e6
  let vn_1m_uvrms = 1e6
  let vn_10m_uvrms = 1e6
end
if $released_text lt 1
  echo the start-up is not released at the operating point
  let vn_uvrms = 1e6
  let vn_1m_uvrms = 1e6
  let vn_10m_uvrms = 1e6
end
print vn_uvrms vn_1m_uvrms vn_10m_uvrms
.endc
.end
