PYTHON ?= python3
BUILD := build

.PHONY: all osdi rtl layout test signoff macro_rw macro_rw_vpp_low plots clean flow retention long_plots model_records

all: osdi rtl layout

osdi: $(BUILD)/osdi/fn_tunnel.osdi

$(BUILD)/osdi/fn_tunnel.osdi: models/fn_tunnel.va
	mkdir -p $(@D)
	openvaf $< -o $@

rtl: $(BUILD)/rtl/read_sequencer.vvp

$(BUILD)/rtl/read_sequencer.vvp: rtl/read_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# LAYOUT
# Each script draws one block in Magic from the kit's device generators and writes its .mag and .gds here.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/column.gds $(BUILD)/layout/sense_amp.gds

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	test -s $@

test: all
	$(PYTHON) -m pytest -q tests

macro_rw: all
	signoff sim signoff/diet_sense.toml macro_rw --corner tt

# The whole macro written with the 400 ms pulses at VPP 4.75 V and read back, at fs and at ss, outside CI. Each run
# writes its figures into build/vpp_low/CORNER and the target fails while any row there is missed.
macro_rw_vpp_low: all
	signoff sim signoff/diet_sense.toml macro_rw --corner fs --at vpp=4.75 --out $(BUILD)/vpp_low/fs
	signoff sim signoff/diet_sense.toml macro_rw --corner ss --at vpp=4.75 --out $(BUILD)/vpp_low/ss

signoff: all
	signoff run signoff/diet_sense.toml

clean:
	rm -rf $(BUILD)

plots: osdi layout
	$(PYTHON) doc/plots/plot_cell_window.py
	$${PYTHON_EXE:-$(PYTHON)} doc/plots/plot_layout.py

# The macro model's long records on coupling maps made by the model_cell bench, about 7 CPU minutes on one core.
# Logs and summary.txt go to build/model_records, and the target fails while any record prints a FAIL line.
model_records:
	sh model/records.sh

# Charge loss of both stored states over ten years with CG, TG and SL at VSS, from the tunnelling model.
retention: osdi
	$(PYTHON) benches/retention.py

# Reads of a row holding a ladder of decayed erased levels on the whole macro, at fs and sf, 1.4 and 1.95 V, 0 and
# 70 C (eight runs of about 6 CPU minutes, two at a time). Logs and summary.txt go to build/decayed_reads.
.PHONY: decayed_reads
decayed_reads: all
	sh benches/decayed_read.sh $(BUILD)/decayed_reads

# The read-frame timing diagram (one macro_rw run at tt, about 14 CPU minutes) and the sense-ratio spread (about 5).
long_plots: all
	$(PYTHON) doc/plots/plot_read_frame.py
	$(PYTHON) doc/plots/plot_sense_ratio.py

# The read sequencer through the stock OpenROAD flow to a routed block, timed at the slow and fast corners.
flow:
	sh flow/sequencer_flow.sh

# CROSSINGS
# The shortest bench of each block at the crossings of the process, supply and temperature ranges. It stays out
# of test and CI, runs two simulations at a time and fails while any crossing misses a row. Only the rows are
# run, because the library names the whole-macro bench. Its one crossing run writes another word at ss_hot_high.
CROSSINGS_JOBS ?= 2

.PHONY: crossings heldout_write

crossings: osdi layout rtl $(BUILD)/heldout/macro_rw.sp
	signoff run signoff/crossings/crossings.toml --only spec -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings

# A word written to row 11 at ss, 1.95 V, 70 C, one of the crossings. About 20 CPU minutes.
$(BUILD)/heldout/macro_rw.sp: benches/macro_rw.sp benches/macro_rw_word.py
	$(PYTHON) benches/macro_rw_word.py 11 6C39 $@

heldout_write: osdi layout rtl $(BUILD)/heldout/macro_rw.sp
	signoff sim signoff/crossings/crossings.toml macro_rw_heldout --corner ss_hot_high --out $(BUILD)/heldout/run
