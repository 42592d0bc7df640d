CRIVET largest npn collector-emitter voltage through start-up and over temperature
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
.control
* Start-up at the corner's temperature, then at both ends of the range
let worst = vector(3)
let run = 0
tran 0.1u 150u
let qa = v(xdut.xcore.xstart.cqa) - v(xdut.xcore.xstart.e)
let qb = v(xdut.xcore.xstart.cqb) - v(xdut.xcore.xstart.eb)
let diodes = max(vecmax(v(xdut.a)), max(vecmax(v(xdut.c)), vecmax(v(xdut.xcore.z))))
let worst[run] = max(vecmax(qa), max(vecmax(qb), diodes))
let startup_qa_v = vecmax(qa)
let startup_qb_v = vecmax(qb)
let diodes_v = diodes
print startup_qa_v startup_qb_v diodes_v
let run = run + 1
option temp=-40
reset
tran 0.1u 150u
let qa = v(xdut.xcore.xstart.cqa) - v(xdut.xcore.xstart.e)
let qb = v(xdut.xcore.xstart.cqb) - v(xdut.xcore.xstart.eb)
let diodes = max(vecmax(v(xdut.a)), max(vecmax(v(xdut.c)), vecmax(v(xdut.xcore.z))))
let worst[run] = max(vecmax(qa), max(vecmax(qb), diodes))
let startup_qa_v = vecmax(qa)
let startup_qb_v = vecmax(qb)
let diodes_v = diodes
print startup_qa_v startup_qb_v diodes_v
let run = run + 1
option temp=125
reset
tran 0.1u 150u
let qa = v(xdut.xcore.xstart.cqa) - v(xdut.xcore.xstart.e)
let qb = v(xdut.xcore.xstart.cqb) - v(xdut.xcore.xstart.eb)
let diodes = max(vecmax(v(xdut.a)), max(vecmax(v(xdut.c)), vecmax(v(xdut.xcore.z))))
let worst[run] = max(vecmax(qa), max(vecmax(qb), diodes))
let startup_qa_v = vecmax(qa)
let startup_qb_v = vecmax(qb)
let diodes_v = diodes
print startup_qa_v startup_qb_v diodes_v
let run = run + 1
let vce_max_v = vecmax(worst)
print vce_max_v
.endc
.end
