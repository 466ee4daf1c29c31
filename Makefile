# Clustershare: the designer's commands. Every figure comes from ngspice through `signoff`, which supplies
# the kit's models, the corner and the seeds; `make test` is the project's sign-off.
CONFIG  := signoff/clustershare.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RANGE   ?= high
CORNER  ?= tt
VVP     := build/rtl/sequencer_cosim.vvp
VVP_N4  := build/rtl/sequencer_cosim_n4.vvp

range_param = $(if $(filter high,$(RANGE)),1,$(if $(filter low,$(RANGE)),0,bad))

.PHONY: all vvp seqbench seqtest posttest modeltest sim sweep test check-args layout crossings column model datasheet pydeps clean

all: vvp

# The sequencer, compiled for ngspice's d_cosim (benches/sequencer.inc loads it): the slice's N = 1, and
# N = 4 for benches that read four clusters.
vvp: $(VVP) $(VVP_N4)
$(VVP): rtl/sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/sequencer_cosim.sv rtl/sequencer.sv
build/rtl/sequencer_cosim_n%.vvp: rtl/sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -P sequencer_cosim.N=$* -o $@ benches/sequencer_cosim.sv rtl/sequencer.sv
# The column bench's sequencer at N = 2 to 128, its row selects in ports of 32 bits (ngspice's Icarus link
# passes at most 32 bits a port).
build/rtl/sequencer_column_n%.vvp: rtl/sequencer.sv benches/sequencer_cosim_column.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -P sequencer_cosim_column.N=$* -o $@ benches/sequencer_cosim_column.sv rtl/sequencer.sv

# The sequencer's testbench and reset test (Icarus): print seq_failures and unknown_outputs. seqbench is the
# sign-off's command bench and fails only when a simulation can't run or leaves out its figure, or when N = 0
# or N = 512 (too many reads for the slot counter) elaborates; seqtest also exits non-zero on a failed check
# or an unknown output.
SEQ_BAD_N  := 0 512
SEQ_N_STOP := sequencer: N must be 1 to 509
seqbench:
	@mkdir -p build/rtl
	@iverilog -g2012 -o build/rtl/sequencer_tb.vvp tests/sequencer_tb.sv rtl/sequencer.sv
	@iverilog -g2012 -o build/rtl/sequencer_reset_tb.vvp tests/sequencer_reset_tb.sv rtl/sequencer.sv
	@for n in $(SEQ_BAD_N); do \
	  if iverilog -g2012 -P sequencer.N=$$n -o build/rtl/sequencer_n$$n.vvp rtl/sequencer.sv \
	       > build/rtl/sequencer_n$$n.log 2>&1; then \
	    echo "error: the sequencer elaborates at N = $$n" >&2; exit 1; \
	  fi; \
	  grep -q '$(SEQ_N_STOP)' build/rtl/sequencer_n$$n.log \
	    || { cat build/rtl/sequencer_n$$n.log >&2; echo "error: N = $$n fails without its message" >&2; exit 1; }; \
	done
	@fail=0; \
	for test in sequencer_tb sequencer_reset_tb; do \
	  vvp -n build/rtl/$$test.vvp > build/rtl/$$test.log 2>&1 || fail=1; \
	  cat build/rtl/$$test.log; \
	done; \
	grep -q '^seq_failures = [0-9][0-9]*$$' build/rtl/sequencer_tb.log || { echo "error: no seq_failures" >&2; fail=1; }; \
	grep -q '^unknown_outputs = [0-9][0-9]*$$' build/rtl/sequencer_reset_tb.log || { echo "error: no unknown_outputs" >&2; fail=1; }; \
	exit $$fail

seqtest: seqbench
	@grep -q '^seq_failures = 0$$' build/rtl/sequencer_tb.log
	@grep -q '^unknown_outputs = 0$$' build/rtl/sequencer_reset_tb.log

# The sequencer through the stock OpenROAD flow on sky130hd (flow/flow.sh, outputs in build/flow): prints
# setup_slack_ns, hold_slack_ns and route_violations for the `flow` command bench, after the tests of the
# script that reads its reports. flow-picture draws doc/sequencer_layout.png from the routed GDS.
.PHONY: flow flowtest flow-picture
flow: flowtest
	@flow/flow.sh

flowtest:
	@python3 tests/test_flow_figures.py -q

flow-picture:
	klayout -zz -r flow/layout.py

check-args:
	@case "$(RANGE)" in high|low) ;; *) echo "error: RANGE must be high or low, not '$(RANGE)'" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: CORNER must be one of: $(CORNERS); not '$(CORNER)'" >&2; exit 2;; esac

# 50 nA on each of the four pixels in turn: swing, capacity, settling and power at one corner.
# A row missed at this one corner and range is printed, not an error here (`make test` judges the rows;
# the high-range capacity rows do not apply to RANGE=low); a run that printed no figures is an error.
sim: check-args vvp layout
	@mkdir -p build
	@signoff sim $(CONFIG) readout --corner $(CORNER) --at range=$(range_param) | tee build/sim.log; \
	grep -q '^readout $(CORNER).*: capacity_me=[-0-9.e+]*, ' build/sim.log

# Integration-time sweep (20 nA low range, 50 nA high range): nonlinearity at one corner.
sweep: check-args vvp layout
	@mkdir -p build
	@signoff sim $(CONFIG) linearity --corner $(CORNER) --at range=$(range_param) | tee build/sweep.log; \
	grep -q '^linearity $(CORNER).*: nl_pct=[-0-9.e+]*, ' build/sweep.log

# Tests of the benches' measurement code (benches/post.py) on synthetic waveforms from tests/cases.
posttest:
	python3 tests/test_post.py -q

# Tests of the model's fits and predictions (model/) on the cases of tests/cases/model.toml.
modeltest:
	python3 tests/test_model.py -q

# The whole sign-off (the drawn cluster core alone, and the slice on its extraction), then the list of
# what is still open. The two runs go side by side, since the core's DRC and LVS run on one core each;
# the core's report follows the slice's.
test: vvp posttest modeltest layout
	@mkdir -p build
	signoff run signoff/cluster.toml > build/cluster_signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); slice=$$?; \
	wait $$core; cluster=$$?; \
	echo; echo "== signoff run signoff/cluster.toml =="; cat build/cluster_signoff.log; \
	echo; echo "== signoff/pending =="; cat signoff/pending; \
	[ $$cluster -eq 0 ] && [ $$slice -eq 0 ]

# The drawn cluster core (klayout.db), a tile of two columns of two cores for the abutment checks, and the
# picture.
layout: build/layout/cluster_core.gds build/layout/cluster_tile.gds
build/layout/cluster_core.gds build/layout/cluster_tile.gds &: layout/cluster.py netlists/cluster_core.sp
	klayout -zz -r layout/cluster.py

# A frame of a column whose every cluster is read, CLUSTERS clusters (128) at one corner: the sequencer at
# N = CLUSTERS and each cluster on the column's lines (benches/column.py). Not part of the sign-off: at 128
# clusters it runs for hours; its figures go to build/column.log.
CLUSTERS ?= 128
column: vvp layout build/rtl/sequencer_column_n$(CLUSTERS).vvp
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: CORNER must be one of: $(CORNERS)" >&2; exit 2;; esac
	@mkdir -p build
	@signoff sim sweeps/column.toml column --corner $(CORNER) --at clusters=$(CLUSTERS) \
	  --out build/column/$(CORNER)_$(CLUSTERS) | tee build/column.log; \
	grep -q '^column $(CORNER).*: reads=' build/column.log

# Each block's shortest bench once at each crossing corner (sweeps/crossing_corners.toml): supply against
# process and temperature, and the passives against the transistors. Not part of the sign-off; the
# figures and rows go to build/crossings.log.
CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_hicap ff_hot_locap
crossings: vvp layout
	@mkdir -p build; : > build/crossings.log; fail=0; \
	for corner in $(CROSSINGS); do \
	  for bench in loop settling injection powerup; do \
	    signoff sim sweeps/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	      >> build/crossings.log 2>&1 || fail=1; \
	  done; \
	  signoff sim sweeps/cluster_crossings.toml cluster_cap --corner $$corner --out build/crossings/cluster_cap.$$corner \
	    >> build/crossings.log 2>&1 || fail=1; \
	done; \
	grep -v '^Not a sign-off' build/crossings.log; exit $$fail

# The Python model over CURRENT=LOW:HIGH (log-spaced, high range, 6 us): output, error budget and noise.
# It runs the model bench at tt through signoff, which fits the parameters from its own block runs, into
# MODEL_RUN; REUSE=1 takes the parameters of the run already there instead.
CURRENT   ?= 10p:50n
MODEL_RUN ?= build/model/tt
model:
	@python3 model/table.py --check '$(CURRENT)'
	@if [ -z "$(REUSE)" ]; then \
	  $(MAKE) -s vvp layout && signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN) || exit 1; \
	fi
	@python3 model/table.py $(MODEL_RUN) '$(CURRENT)'

# doc/datasheet.md and its plots (doc/plots) from the last sign-off run. The run must be of the sources as
# they are (the script compares the hashes that the run recorded); without one, `make test` runs first.
datasheet: pydeps
	@python3 doc/datasheet.py --check || $(MAKE) test
	python3 doc/datasheet.py

# Python packages that the benches, the model and the datasheet import.
pydeps:
	@python3 -c 'import numpy, sys; sys.exit(int(numpy.__version__.split(".")[0]) < 2)' 2>/dev/null \
	  || python3 -m pip install --quiet 'numpy>=2'
	@python3 -c 'import scipy' 2>/dev/null || python3 -m pip install --quiet scipy
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib

clean:
	rm -rf build
