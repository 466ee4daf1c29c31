* Clustershare cluster logic: the cluster's local gate drives, static CMOS (schematic leaf).
* Inverters for the PMOS gates, the transfer decode, and the delay that opens BPk before VSHk, for
* cluster_core. Control inputs are the sequencer's 0/VDD signals, active high.
* Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29) (W, L in um).

.subckt cluster_logic VDD VSS RST1 RST2 SWITCH1 SWITCH2 SWITCH3 SWITCH4 VSH1 VSH2 SW CT
+ SW1B SW2B SW3B SW4B RST1B RST2B VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B X1 X1B X2 X2B

* Local logic, static CMOS, minimum widths (N 0.42/0.18, P 0.84/0.18; series pairs doubled).
* L=0.18, not 0.15: at ff_hot the logic with 0.15 um gates leaked 0.46 uA from VDD (static, in every
* mode), 8% of the slice's standby current; with 0.18 um it leaks 13 nA (operating points).
* Inverters for the PMOS gates: SWn_b, RST1_b, RST2_b, SW_b.
XIS1N SW1B SWITCH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIS1P SW1B SWITCH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIS2N SW2B SWITCH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIS2P SW2B SWITCH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIS3N SW3B SWITCH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIS3P SW3B SWITCH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIS4N SW4B SWITCH4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIS4P SW4B SWITCH4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIR1N RST1B RST1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIR1P RST1B RST1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIR2N RST2B RST2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIR2P RST2B RST2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XISWN SWB SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XISWP SWB SW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* Transfer decode: X1 = CT & !SW (reads Csh1), X2 = CT & SW (reads Csh2); NAND gives the PMOS gate, an
* inverter (doubled: 2 x 4 um of NMOS gate) the NMOS gate.
XNA1N1 X1B CT NA1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XNA1N2 NA1 SWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XNA1P1 X1B CT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XNA1P2 X1B SWB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIX1N X1 X1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIX1P X1 X1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XNA2N1 X2B CT NA2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XNA2N2 NA2 SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XNA2P1 X2B CT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XNA2P2 X2B SW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIX2N X2 X2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIX2P X2 X2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}

* Bottom-plate control: BPk follows VSHk through two inverters (BPk_b for the PMOS, BPk for the NMOS).
XIB1AN BP1B VSH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIB1AP BP1B VSH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIB1BN BP1 BP1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIB1BP BP1 BP1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIB2AN BP2B VSH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIB2AP BP2B VSH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XIB2BN BP2 BP2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIB2BP BP2 BP2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* Local delay (bottom-plate sampling): BPk_b -> slow inverter -> slow inverter -> inverter = VSHk delayed.
* Slow inverters: L=2 devices into a 2x2 um NMOS gate load (~35 fF): several ns a stage, well inside
* the half cycle at ss_cold, far longer than the two gate delays that open BPk.
XD1AN D1A BP1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XD1AP D1A BP1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XD1AC VSS D1A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XD1BN D1B D1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XD1BP D1B D1A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XD1BC VSS D1B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XD1CN D1 D1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XD1CP D1 D1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XD2AN D2A BP2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XD2AP D2A BP2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XD2AC VSS D2A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XD2BN D2B D2A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XD2BP D2B D2A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XD2BC VSS D2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XD2CN D2 D2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XD2CP D2 D2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* Track switch control: VSk_b = NOR(VSHk, VSHk delayed): closes with VSHk, opens only after the delayed
* copy falls, i.e. after BPk has opened. VSk = its inverse for the NMOS.
XNO1N1 VS1B VSH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XNO1N2 VS1B D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XNO1P1 NO1 VSH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XNO1P2 VS1B D1 NO1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XIV1N VS1 VS1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIV1P VS1 VS1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XNO2N1 VS2B VSH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XNO2N2 VS2B D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XNO2P1 NO2 VSH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XNO2P2 VS2B D2 NO2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XIV2N VS2 VS2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIV2P VS2 VS2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* Wire load estimates
* Each output runs from the logic into the core's 41 um device strip beside it. Until both are drawn and
* extracted, every output carries the whole strip length of met1-met2 at 0.1 fF/um: 4.1 fF.
CWIRE_SW1B SW1B VSS 4.1f
CWIRE_SW2B SW2B VSS 4.1f
CWIRE_SW3B SW3B VSS 4.1f
CWIRE_SW4B SW4B VSS 4.1f
CWIRE_RST1B RST1B VSS 4.1f
CWIRE_RST2B RST2B VSS 4.1f
CWIRE_VS1 VS1 VSS 4.1f
CWIRE_VS1B VS1B VSS 4.1f
CWIRE_VS2 VS2 VSS 4.1f
CWIRE_VS2B VS2B VSS 4.1f
CWIRE_BP1 BP1 VSS 4.1f
CWIRE_BP1B BP1B VSS 4.1f
CWIRE_BP2 BP2 VSS 4.1f
CWIRE_BP2B BP2B VSS 4.1f
CWIRE_X1 X1 VSS 4.1f
CWIRE_X1B X1B VSS 4.1f
CWIRE_X2 X2 VSS 4.1f
CWIRE_X2B X2B VSS 4.1f

.ends cluster_logic
