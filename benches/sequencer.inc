* Sequencer fixture for the benches: rtl/sequencer.sv (N = 1) in ngspice's d_cosim (Icarus Verilog), built
* by `make vvp` into build/rtl/sequencer_cosim.vvp, with its inputs from benches/sequencer_inputs.inc.
* The including deck drives the nodes tintv and rangev, which the sequencer latches at each frame boundary,
* and the 0/vdd nodes sp (0 standby), rst_n and ready (refs' READY).
* Outputs are 0/vdd analog nodes named as the sequencer's ports, each through its driver and line
* (benches/drivers.inc); sel is SEL[0].
.include benches/drivers.inc
.include benches/sequencer_inputs.inc
* d_cosim takes the first node of a list as the vector's most significant bit.
aseq [d_ready d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_sp d_range d_rstn d_clk]
+ [d_sel d_boost d_fval d_ct d_cr d_sw d_vsh2 d_vsh1 d_s4 d_s3 d_s2 d_s1 d_rst2 d_rst1] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
aseq_out [d_rst1 d_rst2 d_s1 d_s2 d_s3 d_s4 d_vsh1 d_vsh2 d_sw d_cr d_ct d_fval d_sel d_boost]
+ [drst1 drst2 dswitch1 dswitch2 dswitch3 dswitch4 dvsh1 dvsh2 dsw dcr dct fval dsel dboost] seq_dac
xlines drst1 drst2 dswitch1 dswitch2 dswitch3 dswitch4 dvsh1 dvsh2 dsw dcr dct
+ rst1 rst2 switch1 switch2 switch3 switch4 vsh1 vsh2 sw cr ct control_lines
xlsel dsel sel ctl_line
xlboost dboost boost ctl_line r=1k c=0.2p
