CRIVET supply rejection at the loaded output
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
alter VDDS acmag=1
op
let vref_v = v(vref)
print vref_v
set vref_text = "$&vref_v"
ac dec 10 10 10meg
wrdata psrr_curve.txt v(vref) v(vdd_source)

* A failed measure keeps its old value, so each gain starts at 0 dB, which no row accepts.
let gain_1k = 0
let gain_100k = 0
let gain_1m = 0
let gain_10m = 0
meas ac gain_1k find vdb(vref) at=1k
meas ac gain_100k find vdb(vref) at=100k
meas ac gain_1m find vdb(vref) at=1meg
meas ac gain_10m find vdb(vref) at=10meg
let psrr_1k_db = -gain_1k
let psrr_100k_db = -gain_100k
let psrr_1m_db = -gain_1m
let psrr_10m_db = -gain_10m

* An operating point at rest in a false state has no gain at all, so the state is checked.
if abs($vref_text - 1.2) gt 0.06
  echo the operating point is not the working state
  let psrr_1k_db = 0
  let psrr_100k_db = 0
  let psrr_1m_db = 0
  let psrr_10m_db = 0
end
print psrr_1k_db psrr_100k_db psrr_1m_db psrr_10m_db
.endc
.end
