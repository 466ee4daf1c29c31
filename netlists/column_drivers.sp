* Clustershare column line drivers: VRST and VDUMP for a column of clusters, at the column's foot.
* Both lines are copies of REFR, a native follower on refs' filtered reset-level node TOPRF at the density
* of the core follower, so VRST - VDUMP and VRST - VCM are fixed offsets. Every current is a mirror of
* IREFS (W=4 L=8 units of 2 uA), so the block drops to 1/100 in standby with the rest of the column.
*
* VRST is a push-pull source follower (native up, PMOS down) whose gates G and GP are set by a replica
* branch: an amplifier holds the replica's output VREP at REFR, and the replica's current, set at GP,
* sets the output stage's density. The output stage is outside the loop, so the column's load (3 pF for
* one cluster, 300 pF for 128 behind the line) cannot make it ring. Its conductance sets how fast the
* line recovers where it takes charge, so while BOOST, SP and READY are high three times as many output
* fingers are switched in by their drains: 20 uA at rest, 60 uA boosted, at the same density and so at
* the same level. BOOST comes from the sequencer: high for the first two half cycles of each reset, where
* INT returns to VRST, and for the free half cycle and the join, where the column's sample capacitors
* start to track and kick the line through their bottom plates.
*
* VDUMP sources the dumped pixels' current (3 x 128 x 500 nA = 192 uA, 256 uA while a fourth pixel
* goes to dump) through a native follower whose gate GD is driven by an amplifier comparing VDUMP with
* REFR (a regulated follower). GD carries the dominant pole; the follower's pole stays above the loop's
* crossover at the 6 uA rest current.
*
* Nets inside: REFR reset-level copy; ENB, EN boost enable; NA, NB the NAND's stack nodes; XR, TR, XD, TD
* amplifiers' mirror and tail nodes; G, GP output-stage gates; VREP replica output; DN, DP boost
* fingers' switched drains; GD VDUMP follower gate. Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29).

.subckt column_drivers VDD VSS IREFS TOPRF BOOST SP READY VRST VDUMP

*---------------------------------------------------------------------------------------------------
* Reset-level copy. W=10 L=0.8 at 6 uA: the density of refs' core follower, so REFR sits at V0.
* 1 pF bounds its noise band (the follower and its sink are not filtered).
XFREF VDD TOPRF REFR VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XKREF REFR IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=3 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XCREF REFR VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

*---------------------------------------------------------------------------------------------------
* Boost enable: EN = BOOST and SP and READY. The sequencer holds every pixel in reset while READY is low
* (after power-up and each wake), and a boost left on through that hold draws 40 uA for nothing.
* L=0.18 for leakage in standby.
XNA1 ENB BOOST NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XNA2 NA SP NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XNA3 NB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XPA1 ENB BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XPA2 ENB SP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XPA3 ENB READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIEN EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XIEP EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

*---------------------------------------------------------------------------------------------------
* VRST replica loop. NMOS pair (the inputs sit near 1.1 V, too high for a PMOS pair at 1.62 V), 4 uA
* tail. W=32 L=1 loads: at ss_cold the PMOS needs 1.1 V of Vsg, which a longer load does not leave the
* pair. G and GP carry 29 and 10 pF: the loop only tracks drift and standby, and the amplifier's and
* replica's noise on G and GP is then about kT/C of these capacitors.
XAR1 XR REFR TR VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XAR2 G VREP TR VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XAR3 XR XR VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
XAR4 G XR VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
XART TR IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=120 l=120
XCGP GP VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Replica: 4 native fingers over a PMOS diode of 4 fingers at 4 uA (1 uA a finger). PMOS at L=0.25:
* at L=0.5 GP reached VSS at ss_cold. Well on its source, as in the output stage.
XMR VDD G VREP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 m=4 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XPR GP GP VREP VREP sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=4 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XKQ GP IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* Output stage at the replica's density: 20 fingers a side always on (20 uA), 40 more switched in by
* their drains while EN is high (60 uA). Switching widths, not currents, leaves G and GP where they are,
* so the slow loop has nothing to follow at a reset. 40, not more: the boost is on for 4 of the 10 half
* cycles of the slice's shortest slot (TINT 3), which must stay within the slice's 1.0 mW at tt.
XMF VDD G VRST VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 m=20 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XMP VSS GP VRST VRST sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=20 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XMFB DN G VRST VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 m=40 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XMPB DP GP VRST VRST sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=40 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XSN DN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad={4.4*0.29} as={4.4*0.29} pd={2*(4.4+0.29)} ps={2*(4.4+0.29)}
XSP DP EN VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad={4.4*0.29} as={4.4*0.29} pd={2*(4.4+0.29)} ps={2*(4.4+0.29)}
* The boost fingers' drains swing ~0.7 V at each edge and kick G up and GP down through their overlap
* capacitance. These 0.05 pF from the opposite enable, in proportion to that overlap, take the charge back.
XCCN G ENB sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04
XCCP GP EN sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04
* 3 pF reservoir bounds VRST's noise band for a single cluster, as the first driver's did
XCVR VRST VSS sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

*---------------------------------------------------------------------------------------------------
* VDUMP regulated follower. Same amplifier; 6.5 pF on GD sets the dominant pole, enough for the 12.8 pF
* reservoir at the 6 uA rest current (no overshoot to a 2 uA step at ss_cold and ff_hot).
XAD1 XD REFR TD VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XAD2 GD VDUMP TD VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XAD3 XD XD VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
XAD4 GD XD VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
XADT TD IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XCGD GD VSS sky130_fd_pr__cap_mim_m3_1 w=57 l=57
* 40 native fingers: 256 uA at under 0.7 uA/um, where the follower's Vgs moves least with current
XMD VDD GD VDUMP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 m=40 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XKD VDUMP IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=3 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* 12.8 pF reservoir: each pixel that goes to dump pulls its drain node and detector up to VDUMP, a
* charge step the follower takes tens of nanoseconds to answer
XCVD VDUMP VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80

*---------------------------------------------------------------------------------------------------
* Estimated wire loads, 0.1 fF/um (the block is about 200 x 200 um, under its MIM)
CWRF REFR  VSS 10f  $ est. 100 um: both amplifiers
CWG  G     VSS 10f  $ est. 100 um
CWGP GP    VSS 10f  $ est. 100 um
CWGD GD    VSS 5f   $ est. 50 um
CWEN EN    VSS 3f   $ est. 30 um
CWRS VRST  VSS 5f   $ est. 50 um
CWDU VDUMP VSS 5f   $ est. 50 um

.ends column_drivers
