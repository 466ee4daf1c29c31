* Clustershare cluster core: the drawn part of the 2x2 cluster (layout/cluster.py).
* Four direct-injection inputs, the shared integration node INT (Cint1, Cint2 by RST2), the reset, the
* clamp, four selected native followers onto SBUS with their load, and the two bottom-plate sample
* capacitors with their track, bottom-plate and transfer switches, and the transfer decode that selects
* the cluster for a read. The other gate drives (SWn_b, RST1_b, RST2_b, VSk/VSk_b, BPk/BPk_b) are column
* lines from the column's foot.
* Devices: nfet_01v8, pfet_01v8, nfet_03v3_nvt (binned: W = 4 um a finger, L = 0.5 um), cap_mim_m3_1.
* Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29) (W, L in um); the extraction replaces them.
*
* Nets inside: INT integration node; C2 lower plate side of Cint2 behind RST2; DRn DI drains;
* FDn follower drains; SBUS follower bus; Tk, Bk plates of Csh k; Xk, Xk_b transfer drives; DAk, DBk
* inside the decode's NMOS stacks.

.subckt cluster_core VDD VSS DET1 DET2 DET3 DET4 VDI VRST VDUMP ISF VREF CBUS
+ SWITCH1 SWITCH2 SWITCH3 SWITCH4 SW1B SW2B SW3B SW4B RST1B RST2 RST2B
+ VS1 VS1B VS2 VS2B BP1 BP1B BP2 BP2B CT SW SWB SEL

*---------------------------------------------------------------------------------------------------
* Direct injection: one device a pixel, separate instances so that they mismatch independently.
* W=2 L=1: weak inversion at 1 nA (gm ~ 28 nS against the 1 GOhm detector: ~96% injection), long L
* for output resistance so that drain steps barely move the detector node (R1). Fixed: refs replicates it.
XMDI1 DR1 VDI DET1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMDI2 DR2 VDI DET2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMDI3 DR3 VDI DET3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMDI4 DR4 VDI DET4 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

*---------------------------------------------------------------------------------------------------
* Pixel select: DRn to INT through a transmission gate while SWITCHn is high (INT sits 0.3 to 1.1 V,
* R14); to VDUMP through a PMOS while SWITCHn is low (VDUMP ~1.1 V: a PMOS alone conducts there).
* Minimum size: at most 0.5 uA flows, and small junctions keep INT's parasitics and injection low.
* The TG's PMOS sits in an n-well on VRST (the highest level INT reaches), not VDD: less body effect,
* so it still conducts at INT ~0.9 V at ss_cold, where the NMOS is off (R14).
XSWN1 DR1 SWITCH1 INT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSWP1 DR1 SW1B INT VRST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XDMP1 DR1 SWITCH1 VDUMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSWN2 DR2 SWITCH2 INT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSWP2 DR2 SW2B INT VRST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XDMP2 DR2 SWITCH2 VDUMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSWN3 DR3 SWITCH3 INT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSWP3 DR3 SW3B INT VRST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XDMP3 DR3 SWITCH3 VDUMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSWN4 DR4 SWITCH4 INT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSWP4 DR4 SW4B INT VRST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XDMP4 DR4 SWITCH4 VDUMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

*---------------------------------------------------------------------------------------------------
* Integration node.
* Reset: PMOS from VRST (gate low while RST1 is high). W=8, n-well on VRST (INT never rises above it):
* no body effect, so Vsg = VRST ~1.1 V still drives it well at ss_cold, 1.62 V, where a W=2 device
* with its well on VDD left INT 4.2 mV short of VRST after 250 ns. L=0.15 keeps its injection small
* (a fixed pedestal, the same for every pixel).
XRST1 INT RST1B VRST VRST sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* Range: transmission gate INT-C2 (INT 0.2 to 1.1 V, R14); carries half the pixel current and the reset of
* Cint2. PMOS n-well on VRST (INT and C2 never rise above it): less body effect at ss_cold, 1.62 V.
* N W=4, P W=8: the TG's worst Ron at ss_cold (INT ~0.85 V, both devices near threshold) drops 4x from
* a 1/2 um gate (~0.4 MOhm there), so C2 lags INT by well under 1 mV at 25 nA (linearity).
XRST2N INT RST2 C2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XRST2P INT RST2B C2 VRST sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* Cint1: all of INT in the low range together with INT's parasitics (~30 fF at tt): 0.78 pF in all.
* (19.3+0.15)^2 x 2.0 fF/um2 = 0.757 pF; 4% above the size that gave C_high = 1.32 pF at cap low.
XCINT1 INT VSS sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
* Cint2 = Cint1 + INT's parasitics, so that C_high = 2 x C_low = 1.56 pF typical (>= 1.33 pF at cap low,
* architecture budget, with ~3% to spare). (19.54+0.15)^2 x 2.0 fF/um2 = 0.776 pF, plus the RST2 junctions on C2.
XCINT2 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=19.54 l=19.54
* Clamp (R7): source follower from VDD with its gate on VDI, the DI devices' own gate bias, so that it
* tracks the detector bias over corners. W=10 L=0.5: wide and shorter than the DI. It holds INT at
* ~0.17 V with 500 nA and ~0.24 V with 50 nA (tt), i.e. near, not above, the detector bias; the next
* pixel stays intact because it joins INT only after reset (R2). At INT >= 0.55 V its Vgs is ~0.25 V
* below the DI's at 1 nA: picoamperes, no effect on INT's linear range.
XCLMP VDD VDI INT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}

*---------------------------------------------------------------------------------------------------
* Followers: one native device a pixel (separate instances: independent mismatch), gate on INT, source on
* SBUS. W=8 as 2 fingers of 4 um, L=0.5 (binned sizes): sigma Vth = 6 mV um/sqrt(8 x 0.5) = 3 mV.
* Each is powered in its drain by a PMOS select, on while SWITCHn is high (gate = SWn_b).
XSF1 FD1 INT SBUS VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 nf=2 ad={4*0.29} as={8*0.29} pd={2*(4+0.29)} ps={4*(4+0.29)}
XSF2 FD2 INT SBUS VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 nf=2 ad={4*0.29} as={8*0.29} pd={2*(4+0.29)} ps={4*(4+0.29)}
XSF3 FD3 INT SBUS VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 nf=2 ad={4*0.29} as={8*0.29} pd={2*(4+0.29)} ps={4*(4+0.29)}
XSF4 FD4 INT SBUS VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 nf=2 ad={4*0.29} as={8*0.29} pd={2*(4+0.29)} ps={4*(4+0.29)}
* Selects: W=2 L=0.15, ~0.1 V drop at 4 uA; the follower's drain stays near VDD, far into saturation.
XSEL1 FD1 SW1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XSEL2 FD2 SW2B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XSEL3 FD3 SW3B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XSEL4 FD4 SW4B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* Follower load: a mirror of the ISF diode at the column's foot (bias), 1:1 into SBUS. The ISF line runs
* up the column as a gate line; a diode in every cluster would split the 4 uA between the column's 128
* clusters. W=4 L=2: Vdsat ~0.12 V so SBUS may fall to ~0.25 V at the bottom of INT's range; long L for
* output resistance (follower gain).
XISFL SBUS ISF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

*---------------------------------------------------------------------------------------------------
* Sample capacitors (bottom-plate sampling). 19.2 x 19.2 um: (19.2+0.15)^2 x 2.0 fF/um2 = 0.75 pF = Cf.
* Bk on the top plate (capm): the held bottom-plate node then has almost no capacitance to the substrate,
* which would turn Tk's movement after the sample into a change across Csh (R2); Tk takes the met3 plate.
XCSH1 B1 T1 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
XCSH2 B2 T2 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
* Track: SBUS (0.65 to 1.25 V: the native follower sits ~0.12 V ABOVE INT) to Tk, transmission gate.
* P W=8 in an n-well on VREF (the follower's dark output, the highest SBUS and Tk reach): less body effect,
* so that P and N overlap around 0.8 to 0.95 V at ss_cold, 1.62 V (R14). N W=4. Tracking lag at the 50 nA
* slope ~0.3 mV at tt, up to ~2 mV at ss_cold where both devices are weak (SBUS ~0.85 V): a gain
* error that the linearity bench shows at 0.14 to 0.16% there. Bk floats when it opens (dummies below).
XVSN1 SBUS VS1 T1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XVSP1 SBUS VS1B T1 VREF sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XVSN2 SBUS VS2 T2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XVSP2 SBUS VS2B T2 VREF sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* Dummies on Tk, half the switch's width, gates inverted: when the track switch opens they take back the
* channel charge it leaves on Tk. Bk already floats then, so that charge does not reach the output (Bk's
* charge is what the read transfers), but it drags Tk, and Bk with it, by tens of mV, and Bk's parasitics
* turn ~1.5% of that into a signal-dependent change of the held Tk - Bk (R2, readout sample_error_pct).
XVDN1 T1 VS1B T1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XVDP1 T1 VS1 T1 VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XVDN2 T2 VS2B T2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XVDP2 T2 VS2 T2 VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* Bottom plate to VRST while tracking, transmission gate. Its opening defines the sample. Not to VCM: the
* tracking plate carries Csh x the INT slope (0.2 uA while a 500 nA pixel slews), and on VCM that moved
* the OTA's + input under the read that runs at the same time (1.6 mV dip, 3.4 mV on OUT at tt). VRST is
* the same level from the same core (refs) and nothing references it during a read; the VRST - VCM
* difference is an offset common to every pixel. P W=2, N W=1: Ron ~5 kOhm, small enough for the
* tracking lag, small enough that its injection (a fixed pedestal: the node sits at VRST) stays ~1 mV.
XBPN1 B1 BP1 VRST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XBPP1 B1 BP1B VRST VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XBPN2 B2 BP2 VRST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XBPP2 B2 BP2B VRST VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* Transfer: Tk to VREF (~1.22 V at tt: the follower's dark output) and Bk to CBUS (virtual ground at VCM).
* Tk side, transmission gate (carries the 0.5 V step, through the TG's weak zone near 1 V at ss_cold):
* N 8, P 16, the PMOS's well on VREF (Tk never rises above it), so no body effect. Settling bench at
* ss_cold with 4/8 um here: 235 ns; with 8/16: 155 ns.
* Bk side, PMOS alone (R14 allows it: Bk and CBUS both sit near 1.1 V, where Vsg ~1.1 V turns it fully on
* at every corner, while an NMOS would be off at ss_cold). W=2, well on VRST: a few kOhm in series with
* Csh, a pole far above the loop's crossover. Every cluster of the column hangs this switch on CBUS, so its
* junction and overlap set most of the line's capacitance (beta and settling): the first layout's 4/8 um
* gate put 28 fF a cluster on CBUS, 4 pF for 128 clusters.
XXTN1 T1 X1 VREF VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XXTP1 T1 X1B VREF VREF sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XXBP1 B1 X1B CBUS VRST sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XXTN2 T2 X2 VREF VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XXTP2 T2 X2B VREF VREF sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XXBP2 B2 X2B CBUS VRST sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

*---------------------------------------------------------------------------------------------------
* Transfer decode: X1 = CT & SEL & SWB reads Csh1, X2 = CT & SEL & SW reads Csh2. SEL is the row's select,
* so an unselected cluster keeps its transfer switches open whatever CT does. A NAND3 gives Xk_b for the
* PMOS gates (18 um of gate), an inverter Xk for the NMOS (8 um). L=0.18, not 0.15, for leakage at ff_hot,
* as in the column logic, and the column logic's widths: 0.84 um, 1.68 um for the inverter's PMOS. The
* stacks are in the drawn order, CT nearest the output, because CT is the input that moves last.
XDN1A X1B CT DB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDN1B DB1 SEL DA1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDN1C DA1 SWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDP1A X1B CT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDP1B X1B SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDP1C X1B SWB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDI1N X1 X1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDI1P X1 X1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XDN2A X2B CT DB2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDN2B DB2 SEL DA2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDN2C DA2 SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDP2A X2B CT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDP2B X2B SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDP2C X2B SW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDI2N X2 X2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XDI2P X2 X2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}

.ends cluster_core
