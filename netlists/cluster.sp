* Clustershare cluster as its column drives it (parent): column_logic at the column's foot, the control
* tracks up the column with the load of the other 127 clusters (column_tracks.sp), and the drawn core at
* the far end. The leaves are cluster_core.sp (drawn) and column_logic.sp. VCM is not used inside: the
* sample capacitors' bottom plates track on VRST, so that nothing in the cluster loads the OTA's + input
* while the column reads. ISF is the gate line of the follower load, from the ISF diode in the bias block
* at the column's foot. SEL is the cluster's row select.
.include netlists/column_tracks.sp

.subckt cluster VDD VSS DET1 DET2 DET3 DET4 VDI VRST VDUMP ISF VCM VREF CBUS RST1 RST2
+ SWITCH1 SWITCH2 SWITCH3 SWITCH4 VSH1 VSH2 SW CT SEL
xlogic VDD VSS RST1 RST2 SWITCH1 SWITCH2 SWITCH3 SWITCH4 VSH1 VSH2 SW CT
+ switch1_foot switch2_foot switch3_foot switch4_foot sw1b_foot sw2b_foot sw3b_foot sw4b_foot
+ rst1b_foot rst2_foot rst2b_foot vs1_foot vs1b_foot vs2_foot vs2b_foot bp1_foot bp1b_foot bp2_foot bp2b_foot
+ ct_foot sw_foot swb_foot column_logic
xtracks switch1_foot switch2_foot switch3_foot switch4_foot sw1b_foot sw2b_foot sw3b_foot sw4b_foot
+ rst1b_foot rst2_foot rst2b_foot vs1_foot vs1b_foot vs2_foot vs2b_foot bp1_foot bp1b_foot bp2_foot bp2b_foot
+ ct_foot sw_foot swb_foot
+ switch1_far switch2_far switch3_far switch4_far sw1b_far sw2b_far sw3b_far sw4b_far
+ rst1b_far rst2_far rst2b_far vs1_far vs1b_far vs2_far vs2b_far bp1_far bp1b_far bp2_far bp2b_far
+ ct_far sw_far swb_far column_tracks clusters=127
xcore VDD VSS DET1 DET2 DET3 DET4 VDI VRST VDUMP ISF VREF CBUS
+ switch1_far switch2_far switch3_far switch4_far sw1b_far sw2b_far sw3b_far sw4b_far
+ rst1b_far rst2_far rst2b_far vs1_far vs1b_far vs2_far vs2b_far bp1_far bp1b_far bp2_far bp2b_far
+ ct_far sw_far swb_far SEL cluster_core
.ends cluster
