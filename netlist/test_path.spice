.subckt test_path A B C VREF ATEST EN SEL1 SEL0 PBIAS VDD VSS

* GATE DECODE
* The decoder is enabled by READY, which the follower raises a few us after EN and drops as soon as EN falls.
* In test mode FEN_N holds the follower input at its rest level until a gate closes. FEN is not used.
xdec READY SEL1 SEL0 G0 G0_N G1 G1_N G2 G2_N G3 G3_N FEN FEN_N VDD VSS select_decoder

* NODE SELECT
xgate0 A SENSE G0 G0_N VDD VSS tgate
xgate1 B SENSE G1 G1_N VDD VSS tgate
xgate2 C SENSE G2 G2_N VDD VSS tgate
xgate3 VREF SENSE G3 G3_N VDD VSS tgate

* PIN DRIVER
* In test mode the follower input rests at node A until a gate closes, so a closing gate moves it by a few
* hundred mV at most. Outside test mode the follower parks it on its own bias node, away from the core.
xfollow SENSE ATEST EN PBIAS A FEN_N READY VDD VSS test_follower
.ends test_path
