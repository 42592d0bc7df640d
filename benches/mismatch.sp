CRIVET output before trim, one mismatch sample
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
.tran 0.1u 200u
.meas tran vref_v avg v(vref) from=180u to=200u
.meas tran vref_mv param='vref_v*1000'
.end
