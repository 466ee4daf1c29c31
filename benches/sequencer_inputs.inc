* The sequencer's inputs for the benches' d_cosim instances: the clock, and bridges from the analog nodes
* that the including deck drives: tintv (TINT as a number of clock cycles, volts = cycles), rangev (1 high,
* 0 low) and the 0/vdd nodes sp, rst_n and ready. They give the digital nodes d_clk, d_rstn, d_range,
* d_sp, d_t0 to d_t7 and d_ready. seq_dac is the model of the bridges that take its outputs back.
* Clock: a 2 MHz digital oscillator whose first rising edge is at 250 ns, gated without glitches by VCLKEN
* (0 stops it at its next falling edge, vdd runs it; a deck may alter its dc value between a stop and a
* resume), then a bridge with 1 ns edges onto the node clk, which only the sequencer's input bridge reads.
* A pulse source through the clock's buffer and wire took half of a bench's time steps at edges that reach
* no analog block. The clock must still cross into the sequencer at an analog time point: an event that
* the oscillator sends straight into d_cosim can be followed by a rejected step, which Icarus cannot undo.
VCLKEN clken 0 {vdd}
VCLKCTL clkctl 0 0
aclkosc clkctl d_osc clock_osc
.model clock_osc d_osc(cntl_array=[-1 1] freq_array=[2e6 2e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
aclkinv d_osc d_oscb clock_inv
.model clock_inv d_inverter(rise_delay=1p fall_delay=1p)
aclken [clken] [d_clken] seq_adc
aclkff d_clken d_oscb null null d_clkon null clock_enable
.model clock_enable d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aclkand [d_osc d_clkon] d_clkgate clock_and
.model clock_and d_and(rise_delay=1p fall_delay=1p)
aclkout [d_clkgate] [clk] clock_dac
.model clock_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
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
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
