Clustershare column_logic: the column's control drives at the foot and their edges at the far cluster
* column_logic drives the column's control tracks (netlists/column_tracks.sp) with the load of 127
* clusters spread along them and one more cluster's at the far end. Its inputs come from 1 ns edges
* through 1 kOhm and 0.2 pF of local wire, as the sequencer's outputs do. It has its own supply, so that i(VDD) is its current.
* One pixel's slot: pixel 1 joins INT and Csh1 tracks (2 us), reset opens (2.25 us), the column reads
* Csh2 (SW and CT), Csh1 is sampled (4.25 us) and the reset closes (4.5 us). Then Csh2 tracks and is
* sampled (4.75 to 5.75 us), and SWITCH2..4 step in turn, so that every line rises and falls once.
* bp_lead_ns: at the far cluster, the later of BPk falling and BPkB rising through VDD/2 against the
* earlier of VSk falling and VSkB rising, the smaller of k = 1, 2 (bp_lead_foot_ns: the same at the foot).
* edge_LINE_ns: the slower of the line's 10-90% rise and fall at the far cluster. skew_PAIR_ns: the larger
* of the pair's two VDD/2 crossing differences at the far cluster. idd_hold_na: the current from VDD with
* RST1, RST2 high and every other input low; idd_run_na: with RST1, RST2 low, SWITCH1, VSH1, SW and CT high.
.include benches/drivers.inc
.include netlists/column_tracks.sp
VDD vdd 0 {vdd}

* sequencer edges
VRST1 drst1 0 PWL(0 {vdd} 2.25u {vdd} 2.251u 0 4.5u 0 4.501u {vdd})
VRST2 drst2 0 PWL(0 {vdd} 2.25u {vdd} 2.251u 0 4.5u 0 4.501u {vdd})
VS1 ds1 0 PWL(0 0 2u 0 2.001u {vdd} 4.5u {vdd} 4.501u 0)
VS2 ds2 0 PWL(0 0 4.75u 0 4.751u {vdd} 6u {vdd} 6.001u 0)
VS3 ds3 0 PWL(0 0 6u 0 6.001u {vdd} 6.25u {vdd} 6.251u 0)
VS4 ds4 0 PWL(0 0 6.25u 0 6.251u {vdd} 6.5u {vdd} 6.501u 0)
VVSH1 dvsh1 0 PWL(0 0 2u 0 2.001u {vdd} 4.25u {vdd} 4.251u 0)
VVSH2 dvsh2 0 PWL(0 0 4.75u 0 4.751u {vdd} 5.75u {vdd} 5.751u 0)
VSW dsw 0 PWL(0 0 2.5u 0 2.501u {vdd} 4.5u {vdd} 4.501u 0)
VCT dct 0 PWL(0 0 2.75u 0 2.751u {vdd} 4u {vdd} 4.001u 0)
xlrst1 drst1 rst1 ctl_line r=1k c=0.2p
xlrst2 drst2 rst2 ctl_line r=1k c=0.2p
xls1 ds1 switch1 ctl_line r=1k c=0.2p
xls2 ds2 switch2 ctl_line r=1k c=0.2p
xls3 ds3 switch3 ctl_line r=1k c=0.2p
xls4 ds4 switch4 ctl_line r=1k c=0.2p
xlvsh1 dvsh1 vsh1 ctl_line r=1k c=0.2p
xlvsh2 dvsh2 vsh2 ctl_line r=1k c=0.2p
xlsw dsw sw ctl_line r=1k c=0.2p
xlct dct ct ctl_line r=1k c=0.2p

xdut vdd 0 rst1 rst2 switch1 switch2 switch3 switch4 vsh1 vsh2 sw ct
+ foot_switch1 foot_switch2 foot_switch3 foot_switch4 foot_sw1b foot_sw2b foot_sw3b foot_sw4b
+ foot_rst1b foot_rst2 foot_rst2b foot_vs1 foot_vs1b foot_vs2 foot_vs2b foot_bp1 foot_bp1b foot_bp2 foot_bp2b
+ foot_ct foot_sw foot_swb column_logic

xtracks foot_switch1 foot_switch2 foot_switch3 foot_switch4 foot_sw1b foot_sw2b foot_sw3b foot_sw4b
+ foot_rst1b foot_rst2 foot_rst2b foot_vs1 foot_vs1b foot_vs2 foot_vs2b foot_bp1 foot_bp1b foot_bp2 foot_bp2b
+ foot_ct foot_sw foot_swb
+ far_switch1 far_switch2 far_switch3 far_switch4 far_sw1b far_sw2b far_sw3b far_sw4b
+ far_rst1b far_rst2 far_rst2b far_vs1 far_vs1b far_vs2 far_vs2b far_bp1 far_bp1b far_bp2 far_bp2b
+ far_ct far_sw far_swb column_tracks clusters=127 far_clusters=1

.control
set num_threads=1
save i(vdd) foot_vs1 foot_vs1b foot_vs2 foot_vs2b foot_bp1 foot_bp1b foot_bp2 foot_bp2b
+ far_switch1 far_switch2 far_switch3 far_switch4 far_sw1b far_sw2b far_sw3b far_sw4b
+ far_rst1b far_rst2 far_rst2b far_vs1 far_vs1b far_vs2 far_vs2b far_bp1 far_bp1b far_bp2 far_bp2b
+ far_ct far_sw far_swb
tran 0.02n 7u 0 0.5n
let vddv = @vdd[dc]
let lo = 0.1*vddv
let mid = 0.5*vddv
let hi = 0.9*vddv

* static current, settled
meas tran i_hold avg i(vdd) from=1u to=1.9u
meas tran i_run avg i(vdd) from=3.4u to=3.9u
let idd_hold_na = -i_hold*1e9
let idd_run_na = -i_run*1e9

* sample order: BPk opens before VSk
foreach k 1 2
  foreach at foot far
    meas tran t_{$at}_bp{$k}_f when v({$at}_bp{$k})=$&mid fall=1
    meas tran t_{$at}_bp{$k}b_r when v({$at}_bp{$k}b)=$&mid rise=1
    meas tran t_{$at}_vs{$k}_f when v({$at}_vs{$k})=$&mid fall=1
    meas tran t_{$at}_vs{$k}b_r when v({$at}_vs{$k}b)=$&mid rise=1
    let lead_{$at}_{$k} = (min(t_{$at}_vs{$k}_f, t_{$at}_vs{$k}b_r) - max(t_{$at}_bp{$k}_f, t_{$at}_bp{$k}b_r))*1e9
  end
end
let bp1_lead_ns = lead_far_1
let bp2_lead_ns = lead_far_2
let bp_lead_ns = min(lead_far_1, lead_far_2)
let bp_lead_foot_ns = min(lead_foot_1, lead_foot_2)

* edges at the far cluster
let edge_max_ns = 0
foreach line switch1 switch2 switch3 switch4 sw1b sw2b sw3b sw4b rst1b rst2 rst2b vs1 vs1b vs2 vs2b bp1 bp1b bp2 bp2b ct sw swb
  meas tran r_$line trig v(far_$line) val=$&lo rise=1 targ v(far_$line) val=$&hi rise=1
  meas tran f_$line trig v(far_$line) val=$&hi fall=1 targ v(far_$line) val=$&lo fall=1
  let edge_{$line}_ns = max(r_{$line}, f_{$line})*1e9
  let edge_max_ns = max(edge_max_ns, edge_{$line}_ns)
end

* complementary pairs at the far cluster
foreach n 1 2 3 4
  meas tran t_switch{$n}_r when v(far_switch{$n})=$&mid rise=1
  meas tran t_switch{$n}_f when v(far_switch{$n})=$&mid fall=1
  meas tran t_sw{$n}b_r when v(far_sw{$n}b)=$&mid rise=1
  meas tran t_sw{$n}b_f when v(far_sw{$n}b)=$&mid fall=1
  let skew_switch{$n}_ns = max(abs(t_switch{$n}_r - t_sw{$n}b_f), abs(t_switch{$n}_f - t_sw{$n}b_r))*1e9
end
foreach line rst2 vs1 vs2 bp1 bp2 sw
  meas tran t_{$line}_r when v(far_$line)=$&mid rise=1
  meas tran t_{$line}_f when v(far_$line)=$&mid fall=1
  meas tran t_{$line}b_r when v(far_{$line}b)=$&mid rise=1
  meas tran t_{$line}b_f when v(far_{$line}b)=$&mid fall=1
  let skew_{$line}_ns = max(abs(t_{$line}_r - t_{$line}b_f), abs(t_{$line}_f - t_{$line}b_r))*1e9
end
let skew_max_ns = max(max(max(skew_switch1_ns, skew_switch2_ns), max(skew_switch3_ns, skew_switch4_ns)),
+ max(max(max(skew_rst2_ns, skew_vs1_ns), max(skew_vs2_ns, skew_bp1_ns)), max(skew_bp2_ns, skew_sw_ns)))

print bp_lead_ns bp1_lead_ns bp2_lead_ns bp_lead_foot_ns
print edge_max_ns edge_switch1_ns edge_switch2_ns edge_switch3_ns edge_switch4_ns
print edge_sw1b_ns edge_sw2b_ns edge_sw3b_ns edge_sw4b_ns edge_rst1b_ns edge_rst2_ns edge_rst2b_ns
print edge_vs1_ns edge_vs1b_ns edge_vs2_ns edge_vs2b_ns edge_bp1_ns edge_bp1b_ns edge_bp2_ns edge_bp2b_ns
print edge_ct_ns edge_sw_ns edge_swb_ns
print skew_max_ns skew_switch1_ns skew_switch2_ns skew_switch3_ns skew_switch4_ns skew_rst2_ns
print skew_vs1_ns skew_vs2_ns skew_bp1_ns skew_bp2_ns skew_sw_ns
print idd_hold_na idd_run_na
.endc
