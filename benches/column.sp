Clustershare column: one frame of a column whose every cluster is read (make column)
* benches/column.py completes this deck for K clusters (128 unless the run gives clusters=K) below the
* marker line: the sequencer at N = K, a row select for each cluster, the column's lines with one section
* of the drawn cell's height between two clusters, and cluster c on its taps, counted from the foot. The
* lines' own metal is in the extracted clusters. TINT = 2, high range: every read of a slot comes before
* the join, and the slot is 4K + 8 half cycles.
* Cluster c has pixels 1 and 4 dark, pixel 2 at 2 uA (saturated in the 1 us integration) and pixel 3 at
* 50 + 3c nA. post.py column takes every read under FVAL in its hold: the spread of the clusters' gains
* (pixel 3 against pixel 1, both on Csh1), the spread of their dark levels and full swings, and the lead of
* BPk's opening over VSk's at the last cluster. The maximum step is 250 ns, and KLU solves the matrix.
.include netlists/column.sp
.include netlists/column_tracks.sp
.include benches/drivers.inc
.include benches/sequencer_inputs.inc
.include benches/read_cluster.inc

VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
IREF vddref iref 10u
VRSTN rst_n 0 PWL(0 0 1u 0 1.001u {vdd})
VSP sp 0 {vdd}
VTINT tintv 0 2
VRANGE rangev 0 1
xlines drst1 drst2 dswitch1 dswitch2 dswitch3 dswitch4 dvsh1 dvsh2 dsw dcr dct
+ rst1 rst2 switch1 switch2 switch3 switch4 vsh1 vsh2 sw cr ct control_lines
xlboost dboost boost ctl_line r=1k c=0.2p

xbias vdd 0 iref sp iota irefs isf bias
xcol vdd 0 cbus_foot out iota irefs cr boost vrst_foot vdump_foot vdi vcm vref_foot sp ready column
CLOAD out 0 10p
xlogic vdd 0 rst1 rst2 switch1 switch2 switch3 switch4 vsh1 vsh2 sw ct
+ switch1_foot switch2_foot switch3_foot switch4_foot sw1b_foot sw2b_foot sw3b_foot sw4b_foot
+ rst1b_foot rst2_foot rst2b_foot vs1_foot vs1b_foot vs2_foot vs2b_foot bp1_foot bp1b_foot bp2_foot bp2b_foot
+ ct_foot sw_foot swb_foot column_logic
* @CLUSTERS@
