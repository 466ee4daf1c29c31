* Control lines from the sequencer to the column's foot: a driver's resistance and the local wire. The
* sequencer's outputs reach column_logic's inputs (a few fF each; column_logic drives the column's own
* tracks), RST1 also the column drivers' boost enable, and CR the column stage's own switch: 1 kOhm and
* 0.2 pF each, CR 0.1 pF. A row select (SEL) crosses the array from its row driver: the default 1.5 kOhm
* and 1 pF. The clock reaches the sequencer as a digital signal (benches/sequencer.inc).
.subckt ctl_line in out r=1.5k c=1p
Rdrv in out {r}
Cline out 0 {c}
.ends ctl_line

* Every control line of the slice, driver side first (D...), slice side after, with the loads above.
.subckt control_lines DRST1 DRST2 DS1 DS2 DS3 DS4 DVSH1 DVSH2 DSW DCR DCT
+ RST1 RST2 S1 S2 S3 S4 VSH1 VSH2 SW CR CT
xlrst1 DRST1 RST1 ctl_line r=1k c=0.2p
xlrst2 DRST2 RST2 ctl_line r=1k c=0.2p
xls1 DS1 S1 ctl_line r=1k c=0.2p
xls2 DS2 S2 ctl_line r=1k c=0.2p
xls3 DS3 S3 ctl_line r=1k c=0.2p
xls4 DS4 S4 ctl_line r=1k c=0.2p
xlvsh1 DVSH1 VSH1 ctl_line r=1k c=0.2p
xlvsh2 DVSH2 VSH2 ctl_line r=1k c=0.2p
xlsw DSW SW ctl_line r=1k c=0.2p
xlcr DCR CR ctl_line r=1k c=0.1p
xlct DCT CT ctl_line r=1k c=0.2p
.ends control_lines
