* TRIM PINS
* The parameter trim is the tap code. The pins carry it less 16 modulo 32, which in five bits is the tap code
* plus 16, so tap 16 is pins 00000 and tap 0 is pins 10000. Each pin reaches its level with the VDDD ramp.
.func bit(word, k) {floor(word/2**k) - 2*floor(word/2**(k+1))}
.func pin(code, k) {bit(code + 16, k)}
VT4 trim4_source 0 dc {vddd*pin(trim, 4)} pwl(0 0 {t_ramp} {vddd*pin(trim, 4)})
VT3 trim3_source 0 dc {vddd*pin(trim, 3)} pwl(0 0 {t_ramp} {vddd*pin(trim, 3)})
VT2 trim2_source 0 dc {vddd*pin(trim, 2)} pwl(0 0 {t_ramp} {vddd*pin(trim, 2)})
VT1 trim1_source 0 dc {vddd*pin(trim, 1)} pwl(0 0 {t_ramp} {vddd*pin(trim, 1)})
VT0 trim0_source 0 dc {vddd*pin(trim, 0)} pwl(0 0 {t_ramp} {vddd*pin(trim, 0)})
RT4 trim4_source trim4 1k
RT3 trim3_source trim3 1k
RT2 trim2_source trim2 1k
RT1 trim1_source trim1 1k
RT0 trim0_source trim0 1k
