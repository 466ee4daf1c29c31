* Clustershare cluster: the 2x2 pixel cluster time-sharing one integration node (parent; the leaves are
* cluster_core.sp, drawn, and cluster_logic.sp). VCM is not used inside: the sample capacitors' bottom
* plates track on VRST, so that nothing in the cluster loads the OTA's + input while the column reads.
* ISF is the gate line of the follower load, from the ISF diode in the bias block at the column's foot.

.subckt cluster VDD VSS DET1 DET2 DET3 DET4 VDI VRST VDUMP ISF VCM VREF CBUS RST1 RST2
+ SWITCH1 SWITCH2 SWITCH3 SWITCH4 VSH1 VSH2 SW CT
xcore VDD VSS DET1 DET2 DET3 DET4 VDI VRST VDUMP ISF VREF CBUS
+ SWITCH1 SWITCH2 SWITCH3 SWITCH4 SW1B SW2B SW3B SW4B RST1B RST2 RST2B
+ VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B X1 X1B X2 X2B cluster_core
xlogic VDD VSS RST1 RST2 SWITCH1 SWITCH2 SWITCH3 SWITCH4 VSH1 VSH2 SW CT
+ SW1B SW2B SW3B SW4B RST1B RST2B VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B X1 X1B X2 X2B cluster_logic
.ends cluster
