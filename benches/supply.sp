CRIVET supply current in normal mode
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
* The current is taken from a transient, since an operating point can leave the shifters' latches undecided.
.meas tran idd avg i(VDDS) from=180u to=200u
.meas tran idd_ua param='-idd*1e6'
.meas tran vref_v avg v(vref) from=180u to=200u
.end
