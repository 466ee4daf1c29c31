* Clustershare column control tracks: the drawn tracks from column_logic to the far cluster, with their load.
* Each track is a met2 line 0.32 um wide over 128 clusters (128 x 42.10 um = 5389 um), six sections of the
* kit's met2 resistor with the capacitance of the clusters that the bench does not simulate spread along
* it. The kit gives the whole track 2.38 kOhm at tt and 1.45 to 3.55 kOhm over the corners (ff_cold to
* ss_hot). Taps at 1/3, 1/2 and 2/3 of the column and at the far end.
*
* cg is what one cluster puts on the track (F): the extracted cell's capacitance on that port, the track's
* own metal through the cell included. clusters is the number spread along the track, far_clusters the
* number lumped at the far end (a cluster's load where the bench has none).
.subckt track foot third half twothirds far cg=0 clusters=127 far_clusters=0
.param len={5389/6} cs={clusters*cg/6}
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
* What one cluster puts on each line: the C-only extraction of the drawn core, each port driven at 1 MHz
* with every switch open and the other lines at their idle levels (tt), rounded up by about 5%:
*   SWITCHn 17.3 to 18.2 fF, SWnB 14.1 to 14.4, RST1B 19.2, RST2 11.6, RST2B 19.2, VSk 19.7 to 19.8,
*   VSkB 20.7 to 21.1, BPk 9.9 to 12.1, BPkB 12.5 to 12.6, CT 17.2, SW 15.2, SWB 15.1.
.subckt column_tracks SWITCH1_FOOT SWITCH2_FOOT SWITCH3_FOOT SWITCH4_FOOT
+ SW1B_FOOT SW2B_FOOT SW3B_FOOT SW4B_FOOT RST1B_FOOT RST2_FOOT RST2B_FOOT
+ VS1_FOOT VS1B_FOOT VS2_FOOT VS2B_FOOT BP1_FOOT BP1B_FOOT BP2_FOOT BP2B_FOOT CT_FOOT SW_FOOT SWB_FOOT
+ SWITCH1 SWITCH2 SWITCH3 SWITCH4 SW1B SW2B SW3B SW4B RST1B RST2 RST2B
+ VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B CT SW SWB
+ clusters=127 far_clusters=0
.param c_switch=19f c_switchb=15f c_rst1b=20f c_rst2=12.5f c_rst2b=20f
.param c_vs=21f c_vsb=22f c_bp=13f c_bpb=13f c_ct=18f c_sw=16f c_swb=16f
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
xct CT_FOOT ct_third ct_half ct_twothirds CT track cg={c_ct} clusters={clusters} far_clusters={far_clusters}
xsw SW_FOOT sw_third sw_half sw_twothirds SW track cg={c_sw} clusters={clusters} far_clusters={far_clusters}
xswb SWB_FOOT swb_third swb_half swb_twothirds SWB track cg={c_swb} clusters={clusters} far_clusters={far_clusters}
.ends column_tracks
