* Clustershare cluster pair: two cluster cores stacked at the column pitch, as a column joins them by
* abutment (layout/cluster.py draws it). A layout check only: the column lines are shared, each
* cluster's detector inputs and transfer drives are its own.

.subckt cluster_pair VDD VSS VDI VRST VDUMP ISF VREF CBUS SWITCH1 SWITCH2 SWITCH3 SWITCH4 SW1B SW2B
+ SW3B SW4B RST1B RST2 RST2B VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B DET1_LOW DET2_LOW DET3_LOW DET4_LOW
+ X1_LOW X1B_LOW X2_LOW X2B_LOW DET1_UP DET2_UP DET3_UP DET4_UP X1_UP X1B_UP X2_UP X2B_UP
xlow VDD VSS DET1_LOW DET2_LOW DET3_LOW DET4_LOW VDI VRST VDUMP ISF VREF CBUS SWITCH1 SWITCH2
+ SWITCH3 SWITCH4 SW1B SW2B SW3B SW4B RST1B RST2 RST2B VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B X1_LOW
+ X1B_LOW X2_LOW X2B_LOW cluster_core
xup VDD VSS DET1_UP DET2_UP DET3_UP DET4_UP VDI VRST VDUMP ISF VREF CBUS SWITCH1 SWITCH2 SWITCH3
+ SWITCH4 SW1B SW2B SW3B SW4B RST1B RST2 RST2B VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B X1_UP X1B_UP
+ X2_UP X2B_UP cluster_core
.ends cluster_pair
