* TRIM PINS STEPPING THROUGH EVERY CODE
* Tap code k is held from t_first + k t_code for t_code, through each pin's 1 kOhm, with 100 ns edges. The pins
* carry k + 16 modulo 32, so TRIM4 is high for taps 0 to 15 (pins 10000 to 11111) and low for taps 16 to 31
* (pins 00000 to 01111). It comes up with VDDD and is held there until tap 16.
.param enable=0 select=0 t_first=100u t_code=20u t_test=50u
.func bit(word, k) {floor(word/2**k) - 2*floor(word/2**(k+1))}
VT0 trim0_source 0 pulse(0 {vddd} {t_first + t_code} 100n 100n {t_code - 100n} {2*t_code})
VT1 trim1_source 0 pulse(0 {vddd} {t_first + 2*t_code} 100n 100n {2*t_code - 100n} {4*t_code})
VT2 trim2_source 0 pulse(0 {vddd} {t_first + 4*t_code} 100n 100n {4*t_code - 100n} {8*t_code})
VT3 trim3_source 0 pulse(0 {vddd} {t_first + 8*t_code} 100n 100n {8*t_code - 100n} {16*t_code})
VT4 trim4_source 0 pwl(0 0 {t_ramp} {vddd} {t_first + 16*t_code} {vddd} {t_first + 16*t_code + 100n} 0)
RT4 trim4_source trim4 1k
RT3 trim3_source trim3 1k
RT2 trim2_source trim2 1k
RT1 trim1_source trim1 1k
RT0 trim0_source trim0 1k
VEN en_source 0 dc {vddd*enable} pwl(0 0 {t_test} 0 {t_test + 100n} {vddd*enable})
VS1 sel1_source 0 dc {vddd*bit(select, 1)} pwl(0 0 {t_ramp} {vddd*bit(select, 1)})
VS0 sel0_source 0 dc {vddd*bit(select, 0)} pwl(0 0 {t_ramp} {vddd*bit(select, 0)})
REN en_source test_en 1k
RS1 sel1_source sel1 1k
RS0 sel0_source sel0 1k
