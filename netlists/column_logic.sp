* Clustershare column logic: the gate drives of a column of clusters, at its foot (schematic leaf).
* Inputs are the sequencer's, active high. Each output drives one control track and is named as its line
* with _FOOT.
* Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29) (W, L in um).

.subckt column_logic VDD VSS RST1 RST2 SWITCH1 SWITCH2 SWITCH3 SWITCH4 VSH1 VSH2 SW CT
+ SWITCH1_FOOT SWITCH2_FOOT SWITCH3_FOOT SWITCH4_FOOT SW1B_FOOT SW2B_FOOT SW3B_FOOT SW4B_FOOT
+ RST1B_FOOT RST2_FOOT RST2B_FOOT VS1_FOOT VS1B_FOOT VS2_FOOT VS2B_FOOT BP1_FOOT BP1B_FOOT BP2_FOOT BP2B_FOOT
+ CT_FOOT SW_FOOT SWB_FOOT

* Sizes
* Every PMOS is at L = 0.2: at ff_hot the kit's pfet leaks 44 nA/um at L = 0.15, 0.15 nA/um at 0.18 and
* 0.007 nA/um at 0.2, and the drivers alone hold 224 um of PMOS. The NMOS leak far less (drivers at
* L = 0.15, logic at 0.18).
* Input inverters N 0.84, P 1.68: about 3 fF on the sequencer's output. Pre-drivers N 2, P 4.
* Line drivers: N 4, P 8 for the light lines (SWITCHn, SWnB, BPk, BPkB, SW, SWB: 0.7 to 1.0 pF), N 8, P 16
* for the heavy ones (RST1B, RST2, RST2B, VSk, VSkB, CT: 1.2 to 2.1 pF). Their few hundred Ohm stay well
* below the track's resistance, so the edge at the far cluster is mostly the track's own.
* A line and its complement leave through drivers of one size, one inverter apart: a pair crosses VDD/2
* within 1.4 ns at the far cluster (column_logic bench, every corner).

* Pixel selects
XIS1N SWITCH1_INV SWITCH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIS1P SWITCH1_INV SWITCH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XBS1N SWITCH1_BUF SWITCH1_INV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBS1P SWITCH1_BUF SWITCH1_INV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS1N SWITCH1_FOOT SWITCH1_INV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS1P SWITCH1_FOOT SWITCH1_INV VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDS1BN SW1B_FOOT SWITCH1_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS1BP SW1B_FOOT SWITCH1_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XIS2N SWITCH2_INV SWITCH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIS2P SWITCH2_INV SWITCH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XBS2N SWITCH2_BUF SWITCH2_INV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBS2P SWITCH2_BUF SWITCH2_INV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS2N SWITCH2_FOOT SWITCH2_INV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS2P SWITCH2_FOOT SWITCH2_INV VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDS2BN SW2B_FOOT SWITCH2_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS2BP SW2B_FOOT SWITCH2_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XIS3N SWITCH3_INV SWITCH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIS3P SWITCH3_INV SWITCH3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XBS3N SWITCH3_BUF SWITCH3_INV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBS3P SWITCH3_BUF SWITCH3_INV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS3N SWITCH3_FOOT SWITCH3_INV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS3P SWITCH3_FOOT SWITCH3_INV VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDS3BN SW3B_FOOT SWITCH3_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS3BP SW3B_FOOT SWITCH3_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XIS4N SWITCH4_INV SWITCH4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIS4P SWITCH4_INV SWITCH4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XBS4N SWITCH4_BUF SWITCH4_INV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBS4P SWITCH4_BUF SWITCH4_INV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS4N SWITCH4_FOOT SWITCH4_INV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS4P SWITCH4_FOOT SWITCH4_INV VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDS4BN SW4B_FOOT SWITCH4_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDS4BP SW4B_FOOT SWITCH4_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* Reset and range
XIR1N RST1_INV RST1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIR1P RST1_INV RST1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XBR1N RST1_BUF RST1_INV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBR1P RST1_BUF RST1_INV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDR1BN RST1B_FOOT RST1_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDR1BP RST1B_FOOT RST1_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XIR2N RST2_INV RST2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIR2P RST2_INV RST2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XBR2N RST2_BUF RST2_INV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBR2P RST2_BUF RST2_INV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDR2N RST2_FOOT RST2_INV VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDR2P RST2_FOOT RST2_INV VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XDR2BN RST2B_FOOT RST2_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDR2BP RST2B_FOOT RST2_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* Transfer and its sample select, decoded in each cell
XICTN CT_INV CT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XICTP CT_INV CT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XDCTN CT_FOOT CT_INV VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDCTP CT_FOOT CT_INV VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XISWN SW_INV SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XISWP SW_INV SW VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XBSWN SW_BUF SW_INV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBSWP SW_BUF SW_INV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDSWN SW_FOOT SW_INV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDSWP SW_FOOT SW_INV VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDSWBN SWB_FOOT SW_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDSWBP SWB_FOOT SW_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* Sample k: BPk follows VSHk at once, and VSk opens only after a delayed copy of VSHk has fallen.
* VSk_B = NOR(VSHk, late VSHk): the track switch closes with VSHk and opens after the bottom plate.
* The delay is two slow inverters (L = 2 into 2 x 2 um of NMOS gate) and a squaring inverter: it opens
* BPk about 4 ns before VSk at the foot at ff_cold and about 12 ns at ss_hot. The VSk tracks are the
* heavier, so the lead grows on its way up the column.
* sample 1
XIV1N VSH1_INV VSH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIV1P VSH1_INV VSH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XBV1N VSH1_BUF VSH1_INV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBV1P VSH1_BUF VSH1_INV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDBP1N BP1_FOOT VSH1_INV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDBP1P BP1_FOOT VSH1_INV VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDBP1BN BP1B_FOOT VSH1_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDBP1BP BP1B_FOOT VSH1_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XSL1AN VSH1_SLOW1 VSH1_INV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSL1AP VSH1_SLOW1 VSH1_INV VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XCL1A VSS VSH1_SLOW1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XSL1BN VSH1_SLOW2 VSH1_SLOW1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSL1BP VSH1_SLOW2 VSH1_SLOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XCL1B VSS VSH1_SLOW2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XIL1N VSH1_LATE VSH1_SLOW2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIL1P VSH1_LATE VSH1_SLOW2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XNO1N1 VS1_OFF VSH1_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XNO1N2 VS1_OFF VSH1_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XNO1P1 VS1_NOR VSH1_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XNO1P2 VS1_OFF VSH1_LATE VS1_NOR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XBN1N VS1_ON VS1_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBN1P VS1_ON VS1_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDVS1N VS1_FOOT VS1_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDVS1P VS1_FOOT VS1_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XDVS1BN VS1B_FOOT VS1_ON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDVS1BP VS1B_FOOT VS1_ON VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* sample 2
XIV2N VSH2_INV VSH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIV2P VSH2_INV VSH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XBV2N VSH2_BUF VSH2_INV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBV2P VSH2_BUF VSH2_INV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDBP2N BP2_FOOT VSH2_INV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDBP2P BP2_FOOT VSH2_INV VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDBP2BN BP2B_FOOT VSH2_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDBP2BP BP2B_FOOT VSH2_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XSL2AN VSH2_SLOW1 VSH2_INV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSL2AP VSH2_SLOW1 VSH2_INV VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XCL2A VSS VSH2_SLOW1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XSL2BN VSH2_SLOW2 VSH2_SLOW1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSL2BP VSH2_SLOW2 VSH2_SLOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XCL2B VSS VSH2_SLOW2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XIL2N VSH2_LATE VSH2_SLOW2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIL2P VSH2_LATE VSH2_SLOW2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XNO2N1 VS2_OFF VSH2_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XNO2N2 VS2_OFF VSH2_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XNO2P1 VS2_NOR VSH2_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XNO2P2 VS2_OFF VSH2_LATE VS2_NOR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XBN2N VS2_ON VS2_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBN2P VS2_ON VS2_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDVS2N VS2_FOOT VS2_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDVS2P VS2_FOOT VS2_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XDVS2BN VS2B_FOOT VS2_ON VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XDVS2BP VS2B_FOOT VS2_ON VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* Wire load estimates
* The block is not drawn. Each output runs about 50 um from its driver to the foot of its track, at
* 0.1 fF/um: 5 fF.
CWIRE_SWITCH1 SWITCH1_FOOT VSS 5f
CWIRE_SWITCH2 SWITCH2_FOOT VSS 5f
CWIRE_SWITCH3 SWITCH3_FOOT VSS 5f
CWIRE_SWITCH4 SWITCH4_FOOT VSS 5f
CWIRE_SW1B SW1B_FOOT VSS 5f
CWIRE_SW2B SW2B_FOOT VSS 5f
CWIRE_SW3B SW3B_FOOT VSS 5f
CWIRE_SW4B SW4B_FOOT VSS 5f
CWIRE_RST1B RST1B_FOOT VSS 5f
CWIRE_RST2 RST2_FOOT VSS 5f
CWIRE_RST2B RST2B_FOOT VSS 5f
CWIRE_VS1 VS1_FOOT VSS 5f
CWIRE_VS1B VS1B_FOOT VSS 5f
CWIRE_VS2 VS2_FOOT VSS 5f
CWIRE_VS2B VS2B_FOOT VSS 5f
CWIRE_BP1 BP1_FOOT VSS 5f
CWIRE_BP1B BP1B_FOOT VSS 5f
CWIRE_BP2 BP2_FOOT VSS 5f
CWIRE_BP2B BP2B_FOOT VSS 5f
CWIRE_CT CT_FOOT VSS 5f
CWIRE_SW SW_FOOT VSS 5f
CWIRE_SWB SWB_FOOT VSS 5f

.ends column_logic
