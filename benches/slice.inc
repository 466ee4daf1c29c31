* Slice fixture for the system benches: the slice (netlists/slice.sp) with its bench loads and the
* sequencer (benches/sequencer.inc). The including deck sets:
*   the nodes tintv and rangev (TINT in clock cycles, range 1 high / 0 low; latched at frame boundaries),
*   the photocurrent sources IPH1..IPH4 from DETn to dgnd, and the node sp (0 standby, vdd full).
* Detectors: benches/detectors.inc (1 GOhm || 500 fF, returning through VDGND). The column lines of a
* 128-cluster column (benches/lines.inc), with the cluster at their far end: CBUS 1.6 pF and the VREF line
* 14.5 pF; the column stage's ends are cbus_foot and vref_foot. 10 pF on OUT. IREF: 10 uA
* into the bias block from its own supply VDDREF, so that i(vdd) is the slice's own current.
* The supply is up from the start, so the operating point finds the reference lines started (refs' READY
* high). The sequencer is released from reset at 1 us; it then holds every pixel in reset for its wake time
* (40 clock cycles) and starts at pixel 1 at 22.25 us.
* KLU solves the matrix: 1.2 times faster than the default solver on the ranges deck at tt, the same
* figures to five digits.
.option klu
.include netlists/slice.sp
.include benches/sequencer.inc
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
IREF vddref iref 10u
VRSTN rst_n 0 PWL(0 0 1u 0 1.001u {vdd})
xdut vdd 0 iref sp det1 det2 det3 det4 out cbus_foot vref_foot cbus vref rst1 rst2 switch1 switch2 switch3 switch4
+ vsh1 vsh2 sw cr ct sel boost ready slice
.include benches/lines.inc
xlcbus cbus_foot cbus column_line w=0.7 c=1.6p
xlvref vref_foot vref column_line w=0.9 c=14.5p
CLOAD out 0 10p
.include benches/detectors.inc
