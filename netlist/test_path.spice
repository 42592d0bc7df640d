.subckt test_path A B C VREF ATEST EN SEL1 SEL0 PBIAS VDD VSS

* GATE DECODE
xdec EN SEL1 SEL0 G0 G0_N G1 G1_N G2 G2_N G3 G3_N FEN FEN_N VDD VSS select_decoder

* NODE SELECT
xgate0 A SENSE G0 G0_N VDD VSS tgate
xgate1 B SENSE G1 G1_N VDD VSS tgate
xgate2 C SENSE G2 G2_N VDD VSS tgate
xgate3 VREF SENSE G3 G3_N VDD VSS tgate

* PIN DRIVER
xfollow SENSE ATEST FEN FEN_N PBIAS VDD VSS test_follower
.ends test_path
