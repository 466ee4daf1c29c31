Clustershare array: reset level and dump line of a column of 128 clusters (design review R18)
* The slice's blocks with 127 more clusters, multiplied as one, on the same column lines and control
* lines (the parameter copies, 127 unless the run gives another). The read cluster (xdut) sits at the far end of the lines and the 127 at their middle,
* which gives the far end the drop of clusters spread evenly along the line. Every pixel of every cluster
* carries the same photocurrent: dark for two frames, 500 nA for two, 50 nA for two (TINT = 6, high
* range). post.py compares the read cluster's INT at the end of each reset (RST1 falling) in the last
* frame at each current with the last dark frame (reset_error_mv), and VDUMP at the read cluster at each
* sample instant, where the slot's switching has settled, with the same instant in that frame
* (dump_sag_mv). dump_dip_mv, VDUMP's lowest point against the dark frame's mean, shows the switching
* transients of 128 clusters' dump switches.
* There is no per-cluster read select yet, so the 127 clusters are not read: their transfer input CT is
* held low by its own idle source, while every other control line is shared. Their followers run, as
* every cluster's would with the column's shared select lines.
* Lines: the resistance of each drawn line over 128 clusters (README: VRST 226 Ohm, VDUMP
* 119 Ohm, VREF 275 Ohm, CBUS 362 Ohm) as met4 of the equivalent width, with only the wire's own
* 0.1 fF/um, since the 127 clusters now load the lines themselves. VDI and ISF carry no dc current and
* are joined without their resistance. The control lines keep the fixture's loads, which already count
* the 127 clusters' gates, so their edges are slower here than in the column.
.include netlists/column.sp
.include netlists/cluster.sp
.include benches/sequencer.inc
.param iph_lit=500n iph_dim=50n
* The maximum step is 250 ns: the clock's and the sequencer's edges set the steps.

* line with a tap at its middle: eight sections of the kit's met4, the wire's capacitance spread along it
.subckt tapped_line foot mid far w=1 c=0.54p
.param len={5389/8}
R1 foot s1 sky130_fd_pr__res_generic_m4 w={w} l={len}
R2 s1 s2 sky130_fd_pr__res_generic_m4 w={w} l={len}
R3 s2 s3 sky130_fd_pr__res_generic_m4 w={w} l={len}
R4 s3 mid sky130_fd_pr__res_generic_m4 w={w} l={len}
R5 mid s5 sky130_fd_pr__res_generic_m4 w={w} l={len}
R6 s5 s6 sky130_fd_pr__res_generic_m4 w={w} l={len}
R7 s6 s7 sky130_fd_pr__res_generic_m4 w={w} l={len}
R8 s7 far sky130_fd_pr__res_generic_m4 w={w} l={len}
C0 foot 0 {c/16}
C1 s1 0 {c/8}
C2 s2 0 {c/8}
C3 s3 0 {c/8}
C4 mid 0 {c/8}
C5 s5 0 {c/8}
C6 s6 0 {c/8}
C7 s7 0 {c/8}
C8 far 0 {c/16}
.ends tapped_line

* supplies, sequencer inputs
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
IREF vddref iref 10u
VRSTN rst_n 0 PWL(0 0 1u 0 1.001u {vdd})
VSP sp 0 {vdd}
VTINT tintv 0 6
VRANGE rangev 0 1

* column foot: bias and column stage
xbias vdd 0 iref sp iota irefs isf bias
xcol vdd 0 cbus_foot out iota irefs cr rst1 vrst_foot vdump_foot vdi vcm vref_foot sp ready column
CLOAD out 0 10p

* column lines (met4 widths for 226, 119, 275 and 362 Ohm)
xlvrst vrst_foot vrst_mid vrst tapped_line w=1.12
xlvdump vdump_foot vdump_mid vdump tapped_line w=2.13
xlvref vref_foot vref_mid vref tapped_line w=0.92
xlcbus cbus_foot cbus_mid cbus tapped_line w=0.70

* the read cluster at the far end, and 127 clusters at the middle
xdut vdd 0 det1 det2 det3 det4 vdi vrst vdump isf vcm vref cbus rst1 rst2
+ switch1 switch2 switch3 switch4 vsh1 vsh2 sw ct cluster
* The 127 are cluster.sp's two cells as copies of 127 devices each (benches/array.py writes them from
* this run's netlist into many.spice), since an instance's m does not reach the kit's devices two
* subcircuits down.
xarrcore vdd 0 adet1 adet2 adet3 adet4 vdi vrst_mid vdump_mid isf vref_mid cbus_mid
+ switch1 switch2 switch3 switch4 asw1b asw2b asw3b asw4b arst1b rst2 arst2b
+ avs1 avs1b avs2 avs2b abp1 abp1b abp2 abp2b ax1 ax1b ax2 ax2b cluster_core_many
xarrlogic vdd 0 rst1 rst2 switch1 switch2 switch3 switch4 vsh1 vsh2 sw ctidle
+ asw1b asw2b asw3b asw4b arst1b arst2b avs1 avs1b avs2 avs2b abp1 abp1b abp2 abp2b ax1 ax1b ax2 ax2b
+ cluster_logic_many
VCTIDLE ctidle 0 0

* detectors: the read cluster's, and one for each of the copies in parallel on each multiplied pixel
.include benches/detectors.inc
.param lit0=52.2u lit1=52.3u dim0=82.2u dim1=82.3u
VIPH iph 0 PWL(0 0 {lit0} 0 {lit1} {iph_lit} {dim0} {iph_lit} {dim1} {iph_dim})
BIPH1 det1 dgnd I=v(iph)
BIPH2 det2 dgnd I=v(iph)
BIPH3 det3 dgnd I=v(iph)
BIPH4 det4 dgnd I=v(iph)
RADET1 adet1 dgnd {1G/copies}
RADET2 adet2 dgnd {1G/copies}
RADET3 adet3 dgnd {1G/copies}
RADET4 adet4 dgnd {1G/copies}
CADET1 adet1 dgnd {copies*500f}
CADET2 adet2 dgnd {copies*500f}
CADET3 adet3 dgnd {copies*500f}
CADET4 adet4 dgnd {copies*500f}
BAIPH1 adet1 dgnd I={copies}*v(iph)
BAIPH2 adet2 dgnd I={copies}*v(iph)
BAIPH3 adet3 dgnd I={copies}*v(iph)
BAIPH4 adet4 dgnd I={copies}*v(iph)

.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(xdut.xcore.int) v(vdump) v(iph)
+ v(vrst) v(vrst_foot) v(vdump_foot) i(vdd)
tran 10n 115u 0 250n
set wr_singlescale
set wr_vecnames
wrdata array.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(xdut.xcore.int) v(vdump) v(iph)
.endc
.end
