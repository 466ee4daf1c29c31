* Clustershare cluster tile: two columns of two cluster cores, at the row and column pitch, as an array
* joins them by abutment (layout/cluster.py draws it). A layout check only: each column's lines join up
* the column, SEL joins along each row, and the detector inputs are each cluster's own. VSS is one net
* because every cluster taps the substrate.

.subckt cluster_tile VSS VDD_LEFT VDI_LEFT VRST_LEFT VDUMP_LEFT ISF_LEFT VREF_LEFT CBUS_LEFT SWITCH1_LEFT
+ SWITCH2_LEFT SWITCH3_LEFT SWITCH4_LEFT SW1B_LEFT SW2B_LEFT SW3B_LEFT SW4B_LEFT RST1B_LEFT RST2_LEFT
+ RST2B_LEFT VS1_LEFT VS1B_LEFT VS2_LEFT VS2B_LEFT BP1_LEFT BP1B_LEFT BP2_LEFT BP2B_LEFT CT_LEFT SW_LEFT
+ SWB_LEFT VDD_RIGHT VDI_RIGHT VRST_RIGHT VDUMP_RIGHT ISF_RIGHT VREF_RIGHT CBUS_RIGHT SWITCH1_RIGHT
+ SWITCH2_RIGHT SWITCH3_RIGHT SWITCH4_RIGHT SW1B_RIGHT SW2B_RIGHT SW3B_RIGHT SW4B_RIGHT RST1B_RIGHT
+ RST2_RIGHT RST2B_RIGHT VS1_RIGHT VS1B_RIGHT VS2_RIGHT VS2B_RIGHT BP1_RIGHT BP1B_RIGHT BP2_RIGHT
+ BP2B_RIGHT CT_RIGHT SW_RIGHT SWB_RIGHT SEL_LOW SEL_UP DET1_LOW_LEFT DET2_LOW_LEFT DET3_LOW_LEFT
+ DET4_LOW_LEFT DET1_UP_LEFT DET2_UP_LEFT DET3_UP_LEFT DET4_UP_LEFT DET1_LOW_RIGHT DET2_LOW_RIGHT
+ DET3_LOW_RIGHT DET4_LOW_RIGHT DET1_UP_RIGHT DET2_UP_RIGHT DET3_UP_RIGHT DET4_UP_RIGHT
xlow_left VDD_LEFT VSS DET1_LOW_LEFT DET2_LOW_LEFT DET3_LOW_LEFT DET4_LOW_LEFT VDI_LEFT VRST_LEFT
+ VDUMP_LEFT ISF_LEFT VREF_LEFT CBUS_LEFT SWITCH1_LEFT SWITCH2_LEFT SWITCH3_LEFT SWITCH4_LEFT SW1B_LEFT
+ SW2B_LEFT SW3B_LEFT SW4B_LEFT RST1B_LEFT RST2_LEFT RST2B_LEFT VS1_LEFT VS1B_LEFT VS2_LEFT VS2B_LEFT
+ BP1_LEFT BP1B_LEFT BP2_LEFT BP2B_LEFT CT_LEFT SW_LEFT SWB_LEFT SEL_LOW cluster_core
xup_left VDD_LEFT VSS DET1_UP_LEFT DET2_UP_LEFT DET3_UP_LEFT DET4_UP_LEFT VDI_LEFT VRST_LEFT VDUMP_LEFT
+ ISF_LEFT VREF_LEFT CBUS_LEFT SWITCH1_LEFT SWITCH2_LEFT SWITCH3_LEFT SWITCH4_LEFT SW1B_LEFT SW2B_LEFT
+ SW3B_LEFT SW4B_LEFT RST1B_LEFT RST2_LEFT RST2B_LEFT VS1_LEFT VS1B_LEFT VS2_LEFT VS2B_LEFT BP1_LEFT
+ BP1B_LEFT BP2_LEFT BP2B_LEFT CT_LEFT SW_LEFT SWB_LEFT SEL_UP cluster_core
xlow_right VDD_RIGHT VSS DET1_LOW_RIGHT DET2_LOW_RIGHT DET3_LOW_RIGHT DET4_LOW_RIGHT VDI_RIGHT VRST_RIGHT
+ VDUMP_RIGHT ISF_RIGHT VREF_RIGHT CBUS_RIGHT SWITCH1_RIGHT SWITCH2_RIGHT SWITCH3_RIGHT SWITCH4_RIGHT
+ SW1B_RIGHT SW2B_RIGHT SW3B_RIGHT SW4B_RIGHT RST1B_RIGHT RST2_RIGHT RST2B_RIGHT VS1_RIGHT VS1B_RIGHT
+ VS2_RIGHT VS2B_RIGHT BP1_RIGHT BP1B_RIGHT BP2_RIGHT BP2B_RIGHT CT_RIGHT SW_RIGHT SWB_RIGHT SEL_LOW
+ cluster_core
xup_right VDD_RIGHT VSS DET1_UP_RIGHT DET2_UP_RIGHT DET3_UP_RIGHT DET4_UP_RIGHT VDI_RIGHT VRST_RIGHT
+ VDUMP_RIGHT ISF_RIGHT VREF_RIGHT CBUS_RIGHT SWITCH1_RIGHT SWITCH2_RIGHT SWITCH3_RIGHT SWITCH4_RIGHT
+ SW1B_RIGHT SW2B_RIGHT SW3B_RIGHT SW4B_RIGHT RST1B_RIGHT RST2_RIGHT RST2B_RIGHT VS1_RIGHT VS1B_RIGHT
+ VS2_RIGHT VS2B_RIGHT BP1_RIGHT BP1B_RIGHT BP2_RIGHT BP2B_RIGHT CT_RIGHT SW_RIGHT SWB_RIGHT SEL_UP
+ cluster_core
.ends cluster_tile
