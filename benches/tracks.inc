* Column control tracks from column_logic at the column's foot to the far cluster.
* Each track is a met2 line 0.32 um wide over 128 clusters (128 x 42.10 um = 5389 um), six sections of the
* kit's met2 resistor with its capacitance spread along it: the wire's 0.1 fF/um and the gates of the
* clusters that the bench does not simulate. The kit gives the whole track 2.38 kOhm at tt and 1.45 to
* 3.55 kOhm over the corners (ff_cold to ss_hot). Taps at 1/3, 1/2 and 2/3 of the column and at the far end.
*
* cg is one cluster's gate capacitance on the track (F), clusters the number of clusters spread along it,
* far_clusters the number lumped at the far end (a cluster's gates where the bench has none).
.subckt track foot third half twothirds far cg=0 clusters=127 far_clusters=0
.param len={5389/6} cs={(0.1f*5389 + clusters*cg)/6}
R1 foot s1 sky130_fd_pr__res_generic_m2 w=0.32 l={len}
R2 s1 third sky130_fd_pr__res_generic_m2 w=0.32 l={len}
R3 third half sky130_fd_pr__res_generic_m2 w=0.32 l={len}
R4 half twothirds sky130_fd_pr__res_generic_m2 w=0.32 l={len}
R5 twothirds s5 sky130_fd_pr__res_generic_m2 w=0.32 l={len}
R6 s5 far sky130_fd_pr__res_generic_m2 w=0.32 l={len}
C0 foot 0 {cs/2}
C1 s1 0 {cs}
C2 third 0 {cs}
C3 half 0 {cs}
C4 twothirds 0 {cs}
C5 s5 0 {cs}
C6 far 0 {cs/2 + far_clusters*cg}
.ends track

* Every control line of the column, foot side first (the names of column_logic's outputs), far side after.
* One cluster's gates on each line, widths from cluster_core at L = 0.15 unless said:
*   SWITCHn N 0.42 + P 0.42, SWnB P 0.42 + P 2, RST1B P 8, RST2 N 4, RST2B P 8,
*   VSk N 4 + P 4, VSkB P 8 + N 2, BPk N 1, BPkB P 2,
*   CT, SW, SWB: inputs of the cell's NAND3 decode, decode_wn of NMOS and decode_wp of PMOS at L = 0.18 a
*   gate input (CT feeds two gates, SW and SWB one each).
* Gate capacitance per um of width is the kit's gate charge over a 0 to VDD swing with the channel at a
* rail, at the corner that gives the most (ff), rounded up: N 1.35 fF and P 1.2 fF at L = 0.15, N 1.55 fF
* and P 1.3 fF at L = 0.18. A channel that sits at a mid level forms later and takes 30 to 40% less, so
* these loads are on the slow side: the schematic core's own gates take 62 to 97% of them at ff_hot.
.subckt column_tracks SWITCH1_FOOT SWITCH2_FOOT SWITCH3_FOOT SWITCH4_FOOT
+ SW1B_FOOT SW2B_FOOT SW3B_FOOT SW4B_FOOT RST1B_FOOT RST2_FOOT RST2B_FOOT
+ VS1_FOOT VS1B_FOOT VS2_FOOT VS2B_FOOT BP1_FOOT BP1B_FOOT BP2_FOOT BP2B_FOOT CT_FOOT SW_FOOT SWB_FOOT
+ SWITCH1 SWITCH2 SWITCH3 SWITCH4 SW1B SW2B SW3B SW4B RST1B RST2 RST2B
+ VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B CT SW SWB
+ clusters=127 far_clusters=0 decode_wn=1.5 decode_wp=1
.param cn={1.35f} cp={1.2f} cn18={1.55f} cp18={1.3f}
.param c_switch={0.42*cn + 0.42*cp} c_switchb={2.42*cp} c_rst1b={8*cp} c_rst2={4*cn} c_rst2b={8*cp}
.param c_vs={4*cn + 4*cp} c_vsb={8*cp + 2*cn} c_bp={1*cn} c_bpb={2*cp}
.param c_decode={decode_wn*cn18 + decode_wp*cp18}
xswitch1 SWITCH1_FOOT switch1_third switch1_half switch1_twothirds SWITCH1 track cg={c_switch} clusters={clusters} far_clusters={far_clusters}
xswitch2 SWITCH2_FOOT switch2_third switch2_half switch2_twothirds SWITCH2 track cg={c_switch} clusters={clusters} far_clusters={far_clusters}
xswitch3 SWITCH3_FOOT switch3_third switch3_half switch3_twothirds SWITCH3 track cg={c_switch} clusters={clusters} far_clusters={far_clusters}
xswitch4 SWITCH4_FOOT switch4_third switch4_half switch4_twothirds SWITCH4 track cg={c_switch} clusters={clusters} far_clusters={far_clusters}
xsw1b SW1B_FOOT sw1b_third sw1b_half sw1b_twothirds SW1B track cg={c_switchb} clusters={clusters} far_clusters={far_clusters}
xsw2b SW2B_FOOT sw2b_third sw2b_half sw2b_twothirds SW2B track cg={c_switchb} clusters={clusters} far_clusters={far_clusters}
xsw3b SW3B_FOOT sw3b_third sw3b_half sw3b_twothirds SW3B track cg={c_switchb} clusters={clusters} far_clusters={far_clusters}
xsw4b SW4B_FOOT sw4b_third sw4b_half sw4b_twothirds SW4B track cg={c_switchb} clusters={clusters} far_clusters={far_clusters}
xrst1b RST1B_FOOT rst1b_third rst1b_half rst1b_twothirds RST1B track cg={c_rst1b} clusters={clusters} far_clusters={far_clusters}
xrst2 RST2_FOOT rst2_third rst2_half rst2_twothirds RST2 track cg={c_rst2} clusters={clusters} far_clusters={far_clusters}
xrst2b RST2B_FOOT rst2b_third rst2b_half rst2b_twothirds RST2B track cg={c_rst2b} clusters={clusters} far_clusters={far_clusters}
xvs1 VS1_FOOT vs1_third vs1_half vs1_twothirds VS1 track cg={c_vs} clusters={clusters} far_clusters={far_clusters}
xvs1b VS1B_FOOT vs1b_third vs1b_half vs1b_twothirds VS1B track cg={c_vsb} clusters={clusters} far_clusters={far_clusters}
xvs2 VS2_FOOT vs2_third vs2_half vs2_twothirds VS2 track cg={c_vs} clusters={clusters} far_clusters={far_clusters}
xvs2b VS2B_FOOT vs2b_third vs2b_half vs2b_twothirds VS2B track cg={c_vsb} clusters={clusters} far_clusters={far_clusters}
xbp1 BP1_FOOT bp1_third bp1_half bp1_twothirds BP1 track cg={c_bp} clusters={clusters} far_clusters={far_clusters}
xbp1b BP1B_FOOT bp1b_third bp1b_half bp1b_twothirds BP1B track cg={c_bpb} clusters={clusters} far_clusters={far_clusters}
xbp2 BP2_FOOT bp2_third bp2_half bp2_twothirds BP2 track cg={c_bp} clusters={clusters} far_clusters={far_clusters}
xbp2b BP2B_FOOT bp2b_third bp2b_half bp2b_twothirds BP2B track cg={c_bpb} clusters={clusters} far_clusters={far_clusters}
xct CT_FOOT ct_third ct_half ct_twothirds CT track cg={2*c_decode} clusters={clusters} far_clusters={far_clusters}
xsw SW_FOOT sw_third sw_half sw_twothirds SW track cg={c_decode} clusters={clusters} far_clusters={far_clusters}
xswb SWB_FOOT swb_third swb_half swb_twothirds SWB track cg={c_decode} clusters={clusters} far_clusters={far_clusters}
.ends column_tracks
