* Sequencer fixture for the benches: rtl/sequencer.sv in ngspice's d_cosim (Icarus Verilog), built by
* `make vvp` into build/rtl/sequencer_cosim.vvp. The including deck drives the nodes tintv (TINT as a
* number of clock cycles, volts = cycles) and rangev (1 high, 0 low), which the sequencer latches at each
* frame boundary, and the 0/vdd nodes sp (0 standby), rst_n and ready (refs' READY).
* Outputs are 0/vdd analog nodes named as the sequencer's ports, each through its driver and line
* (benches/drivers.inc); sel is SEL[0].
.include benches/drivers.inc
VCLK clksrc 0 PULSE(0 {vdd} 250n 1n 1n 249n 500n)
xlclk clksrc clk ctl_line r=1k c=0.2p
BRANGE range_a 0 V={vdd}*v(rangev)
BT0 tb0 0 V={vdd}*(floor(v(tintv)+0.5)-2*floor((v(tintv)+0.5)/2))
BT1 tb1 0 V={vdd}*(floor((v(tintv)+0.5)/2)-2*floor((v(tintv)+0.5)/4))
BT2 tb2 0 V={vdd}*(floor((v(tintv)+0.5)/4)-2*floor((v(tintv)+0.5)/8))
BT3 tb3 0 V={vdd}*(floor((v(tintv)+0.5)/8)-2*floor((v(tintv)+0.5)/16))
BT4 tb4 0 V={vdd}*(floor((v(tintv)+0.5)/16)-2*floor((v(tintv)+0.5)/32))
BT5 tb5 0 V={vdd}*(floor((v(tintv)+0.5)/32)-2*floor((v(tintv)+0.5)/64))
BT6 tb6 0 V={vdd}*(floor((v(tintv)+0.5)/64)-2*floor((v(tintv)+0.5)/128))
BT7 tb7 0 V={vdd}*(floor((v(tintv)+0.5)/128)-2*floor((v(tintv)+0.5)/256))
aseq_in [clk rst_n range_a sp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 ready]
+ [d_clk d_rstn d_range d_sp d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_ready] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* d_cosim takes the first node of a list as the vector's most significant bit.
aseq [d_ready d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_sp d_range d_rstn d_clk]
+ [d_sel d_fval d_ct d_cr d_sw d_vsh2 d_vsh1 d_s4 d_s3 d_s2 d_s1 d_rst2 d_rst1] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
aseq_out [d_rst1 d_rst2 d_s1 d_s2 d_s3 d_s4 d_vsh1 d_vsh2 d_sw d_cr d_ct d_fval d_sel]
+ [drst1 drst2 dswitch1 dswitch2 dswitch3 dswitch4 dvsh1 dvsh2 dsw dcr dct fval dsel] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
xlines drst1 drst2 dswitch1 dswitch2 dswitch3 dswitch4 dvsh1 dvsh2 dsw dcr dct
+ rst1 rst2 switch1 switch2 switch3 switch4 vsh1 vsh2 sw cr ct control_lines
xlsel dsel sel ctl_line
