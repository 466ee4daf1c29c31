* Clustershare slice: one 2x2 cluster, its column stage and the bias block (parent; the leaves are
* cluster.sp, ota.sp, refs.sp and bias.sp, and column.sp is the column stage's parent).
* The column lines CBUS and VREF leave the column stage at CBUS and VREF and reach the cluster at CBUSC and
* VREFC: the bench joins them through the lines of the column (benches/lines.inc). Bench loads, not part
* of the slice: the detectors on DET1..4, those lines, 10 pF on OUT, IREF (10 uA into the pin).
* SP: 1 full current, 0 standby (1/100). The control inputs are the sequencer's 0/VDD outputs. READY (to
* the sequencer) is low while the reference lines start, after power-up and after each wake.
.include netlists/column.sp
.include netlists/cluster.sp
.subckt slice VDD VSS IREF SP DET1 DET2 DET3 DET4 OUT CBUS VREF CBUSC VREFC
+ RST1 RST2 SWITCH1 SWITCH2 SWITCH3 SWITCH4 VSH1 VSH2 SW CR CT SEL BOOST READY
xbias VDD VSS IREF SP IOTA IREFS ISF bias
xcol VDD VSS CBUS OUT IOTA IREFS CR BOOST VRST VDUMP VDI VCM VREF SP READY column
xclu VDD VSS DET1 DET2 DET3 DET4 VDI VRST VDUMP ISF VCM VREFC CBUSC RST1 RST2
+ SWITCH1 SWITCH2 SWITCH3 SWITCH4 VSH1 VSH2 SW CT SEL cluster
.ends slice
