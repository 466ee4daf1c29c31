Clustershare array: a column of 128 clusters read four to a slot (N = 4)
* The column's foot (bias, the column stage with its reference lines and drivers, column_logic and the
* sequencer at N = 4) drives 128 clusters through the column's lines. Four read clusters, each with its
* own row select SEL0 to SEL3, sit at the foot, a third, two thirds and the far end of the lines; the other
* 124 sit at the middle as one multiplied instance with SEL low (the parameter copies; benches/array.py
* writes them from this run's extracted core). TINT = 9, high range: a slot of 22 half cycles holds the
* reset, the join and the integration, which holds the four reads (at TINT = 8 one read would come before
* the join and the slot would take 24 half cycles). A frame lasts 22 us.
* Read cluster c has pixels 1 and 4 dark, pixel 2 at 500 nA (saturated: full swing = OUT4 - OUT2, both on
* Csh2) and pixel 3 at its own photocurrent, unequal from cluster to cluster (the nodes ir3c*, in A), read
* from Csh1 as pixel 1 is. The idle clusters are dark through the
* first frame and at 500 nA from just after its last sample (44 us). post.py takes each read in its hold
* and judges the second frame (lit column) against the first (dark); the first frame's pixel 4 is read
* after the step, in the next frame's first slot:
*   crosstalk_pct: a read cluster's dark pixels (1 and 4) against the dark frame, % of its full swing, the
*     worst of four clusters;
*   gain_spread_pct: the spread of the four clusters' conversion gains (pixel 3 against pixel 1, which
*     share Csh1, so that a difference between the capacitors' pedestals cannot pass for one of gain),
*     (largest - smallest) / mean, the worse frame;
*   reset_error_mv: a read cluster's INT at the end of each reset against the dark frame, the worst;
*   dump_sag_mv: VDUMP at the far cluster at each sample instant against the dark frame (dump_dip_mv: its
*     lowest point in the lit frame against the dark frame's mean);
*   bp_lead_ns: at the far cluster, the later of BPk falling and BPkB rising through VDD/2 against the
*     earlier of VSk falling and VSkB rising, at every sample;
*   vdi_shift_mv: VDI's mean over the lit frame less its mean over the dark frame.
* Lines: VRST, VDUMP, VREF and CBUS as met4 of the drawn lines' resistance over 128 clusters (226, 119, 275
* and 362 Ohm), with 0.1 fF/um of wire on top of what the extracted clusters put on them; the control
* tracks as in netlists/column_tracks.sp with no load of their own, since every cluster is simulated. VDI
* and ISF carry no dc current and are joined without their resistance. The maximum step is 250 ns, and
* KLU solves the matrix: 1.4 times faster than the default solver on this deck, the same outputs to 1 uV.
.option klu
.include netlists/column.sp
.include netlists/column_tracks.sp
.include benches/drivers.inc
.include benches/sequencer_inputs.inc
.include benches/read_cluster.inc

* a line of the column with taps at its thirds and middle: six sections of the kit's met4
.subckt tapped_line foot third half twothirds far w=1 c=0.54p
.param len={5389/6}
R1 foot s1 sky130_fd_pr__res_generic_m4 w={w} l={len}
R2 s1 third sky130_fd_pr__res_generic_m4 w={w} l={len}
R3 third half sky130_fd_pr__res_generic_m4 w={w} l={len}
R4 half twothirds sky130_fd_pr__res_generic_m4 w={w} l={len}
R5 twothirds s5 sky130_fd_pr__res_generic_m4 w={w} l={len}
R6 s5 far sky130_fd_pr__res_generic_m4 w={w} l={len}
C0 foot 0 {c/12}
C1 s1 0 {c/6}
C2 third 0 {c/6}
C3 half 0 {c/6}
C4 twothirds 0 {c/6}
C5 s5 0 {c/6}
C6 far 0 {c/12}
.ends tapped_line


* supplies and the sequencer's inputs
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
IREF vddref iref 10u
VRSTN rst_n 0 PWL(0 0 1u 0 1.001u {vdd})
VSP sp 0 {vdd}
VTINT tintv 0 9
VRANGE rangev 0 1

* the sequencer at N = 4 (make vvp builds it)
aseq [d_ready d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_sp d_range d_rstn d_clk]
+ [d_sel3 d_sel2 d_sel1 d_sel0 d_boost d_fval d_ct d_cr d_sw d_vsh2 d_vsh1 d_s4 d_s3 d_s2 d_s1 d_rst2 d_rst1]
+ seq_cosim_n4
.model seq_cosim_n4 d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim_n4.vvp"]
aseq_out [d_rst1 d_rst2 d_s1 d_s2 d_s3 d_s4 d_vsh1 d_vsh2 d_sw d_cr d_ct d_fval d_boost d_sel0 d_sel1 d_sel2 d_sel3]
+ [drst1 drst2 dswitch1 dswitch2 dswitch3 dswitch4 dvsh1 dvsh2 dsw dcr dct fval dboost dsel0 dsel1 dsel2 dsel3]
+ seq_dac
xlines drst1 drst2 dswitch1 dswitch2 dswitch3 dswitch4 dvsh1 dvsh2 dsw dcr dct
+ rst1 rst2 switch1 switch2 switch3 switch4 vsh1 vsh2 sw cr ct control_lines
xlboost dboost boost ctl_line r=1k c=0.2p
xlsel0 dsel0 sel0 ctl_line
xlsel1 dsel1 sel1 ctl_line
xlsel2 dsel2 sel2 ctl_line
xlsel3 dsel3 sel3 ctl_line

* column foot
xbias vdd 0 iref sp iota irefs isf bias
xcol vdd 0 cbus_foot out iota irefs cr boost vrst_foot vdump_foot vdi vcm vref_foot sp ready column
CLOAD out 0 10p
xlogic vdd 0 rst1 rst2 switch1 switch2 switch3 switch4 vsh1 vsh2 sw ct
+ switch1_foot switch2_foot switch3_foot switch4_foot sw1b_foot sw2b_foot sw3b_foot sw4b_foot
+ rst1b_foot rst2_foot rst2b_foot vs1_foot vs1b_foot vs2_foot vs2b_foot bp1_foot bp1b_foot bp2_foot bp2b_foot
+ ct_foot sw_foot swb_foot column_logic

* lines (met4 widths for 226, 119, 275 and 362 Ohm)
xlvrst vrst_foot vrst_third vrst_half vrst_twothirds vrst_far tapped_line w=1.12
xlvdump vdump_foot vdump_third vdump_half vdump_twothirds vdump_far tapped_line w=2.13
xlvref vref_foot vref_third vref_half vref_twothirds vref_far tapped_line w=0.92
xlcbus cbus_foot cbus_third cbus_half cbus_twothirds cbus_far tapped_line w=0.70

* control tracks
xtswitch1 switch1_foot switch1_third switch1_half switch1_twothirds switch1_far track clusters=0
xtswitch2 switch2_foot switch2_third switch2_half switch2_twothirds switch2_far track clusters=0
xtswitch3 switch3_foot switch3_third switch3_half switch3_twothirds switch3_far track clusters=0
xtswitch4 switch4_foot switch4_third switch4_half switch4_twothirds switch4_far track clusters=0
xtsw1b sw1b_foot sw1b_third sw1b_half sw1b_twothirds sw1b_far track clusters=0
xtsw2b sw2b_foot sw2b_third sw2b_half sw2b_twothirds sw2b_far track clusters=0
xtsw3b sw3b_foot sw3b_third sw3b_half sw3b_twothirds sw3b_far track clusters=0
xtsw4b sw4b_foot sw4b_third sw4b_half sw4b_twothirds sw4b_far track clusters=0
xtrst1b rst1b_foot rst1b_third rst1b_half rst1b_twothirds rst1b_far track clusters=0
xtrst2 rst2_foot rst2_third rst2_half rst2_twothirds rst2_far track clusters=0
xtrst2b rst2b_foot rst2b_third rst2b_half rst2b_twothirds rst2b_far track clusters=0
xtvs1 vs1_foot vs1_third vs1_half vs1_twothirds vs1_far track clusters=0
xtvs1b vs1b_foot vs1b_third vs1b_half vs1b_twothirds vs1b_far track clusters=0
xtvs2 vs2_foot vs2_third vs2_half vs2_twothirds vs2_far track clusters=0
xtvs2b vs2b_foot vs2b_third vs2b_half vs2b_twothirds vs2b_far track clusters=0
xtbp1 bp1_foot bp1_third bp1_half bp1_twothirds bp1_far track clusters=0
xtbp1b bp1b_foot bp1b_third bp1b_half bp1b_twothirds bp1b_far track clusters=0
xtbp2 bp2_foot bp2_third bp2_half bp2_twothirds bp2_far track clusters=0
xtbp2b bp2b_foot bp2b_third bp2b_half bp2b_twothirds bp2b_far track clusters=0
xtct ct_foot ct_third ct_half ct_twothirds ct_far track clusters=0
xtsw sw_foot sw_third sw_half sw_twothirds sw_far track clusters=0
xtswb swb_foot swb_third swb_half swb_twothirds swb_far track clusters=0

* the four read clusters: foot, a third, two thirds, far end
.param i3c0=120n i3c1=70n i3c2=95n i3c3=45n
xr0 vdd 0 vdi vrst_foot vdump_foot isf vref_foot cbus_foot
+ switch1_foot switch2_foot switch3_foot switch4_foot sw1b_foot sw2b_foot sw3b_foot sw4b_foot
+ rst1b_foot rst2_foot rst2b_foot vs1_foot vs1b_foot vs2_foot vs2b_foot bp1_foot bp1b_foot bp2_foot bp2b_foot
+ ct_foot sw_foot swb_foot sel0 read_cluster i3={i3c0}
xr1 vdd 0 vdi vrst_third vdump_third isf vref_third cbus_third
+ switch1_third switch2_third switch3_third switch4_third sw1b_third sw2b_third sw3b_third sw4b_third
+ rst1b_third rst2_third rst2b_third vs1_third vs1b_third vs2_third vs2b_third bp1_third bp1b_third
+ bp2_third bp2b_third ct_third sw_third swb_third sel1 read_cluster i3={i3c1}
xr2 vdd 0 vdi vrst_twothirds vdump_twothirds isf vref_twothirds cbus_twothirds
+ switch1_twothirds switch2_twothirds switch3_twothirds switch4_twothirds sw1b_twothirds sw2b_twothirds
+ sw3b_twothirds sw4b_twothirds rst1b_twothirds rst2_twothirds rst2b_twothirds vs1_twothirds vs1b_twothirds
+ vs2_twothirds vs2b_twothirds bp1_twothirds bp1b_twothirds bp2_twothirds bp2b_twothirds ct_twothirds
+ sw_twothirds swb_twothirds sel2 read_cluster i3={i3c2}
xr3 vdd 0 vdi vrst_far vdump_far isf vref_far cbus_far
+ switch1_far switch2_far switch3_far switch4_far sw1b_far sw2b_far sw3b_far sw4b_far
+ rst1b_far rst2_far rst2b_far vs1_far vs1b_far vs2_far vs2b_far bp1_far bp1b_far bp2_far bp2b_far
+ ct_far sw_far swb_far sel3 read_cluster i3={i3c3}
VIR3C0 ir3c0 0 {i3c0}
VIR3C1 ir3c1 0 {i3c1}
VIR3C2 ir3c2 0 {i3c2}
VIR3C3 ir3c3 0 {i3c3}

* the 124 idle clusters at the middle: cluster_core with every device copies times over (benches/array.py)
xidle vdd 0 adet1 adet2 adet3 adet4 vdi vrst_half vdump_half isf vref_half cbus_half
+ switch1_half switch2_half switch3_half switch4_half sw1b_half sw2b_half sw3b_half sw4b_half
+ rst1b_half rst2_half rst2b_half vs1_half vs1b_half vs2_half vs2b_half bp1_half bp1b_half bp2_half bp2b_half
+ ct_half sw_half swb_half 0 cluster_core_many
RADET1 adet1 0 {1G/copies}
RADET2 adet2 0 {1G/copies}
RADET3 adet3 0 {1G/copies}
RADET4 adet4 0 {1G/copies}
CADET1 adet1 0 {copies*500f}
CADET2 adet2 0 {copies*500f}
CADET3 adet3 0 {copies*500f}
CADET4 adet4 0 {copies*500f}
.param lit0=44.05u lit1=44.15u
VIPH iph 0 PWL(0 0 {lit0} 0 {lit1} 500n)
BAIPH1 adet1 0 I={copies}*v(iph)
BAIPH2 adet2 0 I={copies}*v(iph)
BAIPH3 adet3 0 I={copies}*v(iph)
BAIPH4 adet4 0 I={copies}*v(iph)

.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(sel0) v(sel1) v(sel2) v(sel3) v(iph)
+ v(xr0.xcore.int) v(xr1.xcore.int) v(xr2.xcore.int) v(xr3.xcore.int) v(vdump_far)
+ v(bp1_far) v(bp1b_far) v(vs1_far) v(vs1b_far) v(bp2_far) v(bp2b_far) v(vs2_far) v(vs2b_far)
+ v(ir3c0) v(ir3c1) v(ir3c2) v(ir3c3) v(vdi)
tran 10n 71.5u 0 250n
set wr_singlescale
set wr_vecnames
wrdata array.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(iph) v(xr0.xcore.int) v(xr1.xcore.int) v(xr2.xcore.int) v(xr3.xcore.int) v(vdump_far)
+ v(bp1_far) v(bp1b_far) v(vs1_far) v(vs1b_far) v(bp2_far) v(bp2b_far) v(vs2_far) v(vs2b_far)
+ v(ir3c0) v(ir3c1) v(ir3c2) v(ir3c3) v(vdi)
.endc
.end
