* A read cluster of the column benches: the core with its own detectors (1 GOhm || 500 fF), pixels 1 and 4
* dark, pixel 2 at i2 (enough to saturate it) and pixel 3 at i3.
.subckt read_cluster VDD VSS VDI VRST VDUMP ISF VREF CBUS SWITCH1 SWITCH2 SWITCH3 SWITCH4 SW1B SW2B SW3B
+ SW4B RST1B RST2 RST2B VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B CT SW SWB SEL i2=500n i3=0
xcore VDD VSS det1 det2 det3 det4 VDI VRST VDUMP ISF VREF CBUS SWITCH1 SWITCH2 SWITCH3 SWITCH4 SW1B SW2B
+ SW3B SW4B RST1B RST2 RST2B VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B CT SW SWB SEL cluster_core
RDET1 det1 VSS 1G
RDET2 det2 VSS 1G
RDET3 det3 VSS 1G
RDET4 det4 VSS 1G
CDET1 det1 VSS 500f
CDET2 det2 VSS 500f
CDET3 det3 VSS 500f
CDET4 det4 VSS 500f
IPH2 det2 VSS {i2}
IPH3 det3 VSS {i3}
.ends read_cluster
