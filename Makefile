# Aarix build and checks

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3
CORNER ?= tt
NOISE_CORNER ?= ff_hot
CONFIG := signoff/aarix.toml
SEQ := build/seq
export TMPDIR ?= /tmp

BENCHES := enc pulse inl inject wake power stability bias strip hold wake_strip pileup psrr headroom

.PHONY: all tables sizing crossings noise logic strip layout picture check test signoff demo clean $(addprefix bench-,$(BENCHES))

all: logic strip layout

# gm/ID tables
tables:
	$(PYTHON) tools/gmid.py --out tools/gmid

# shortest testbenches at the crossings of the ranges, outside the sign-off
crossings: all
	tools/crossings.sh

# ENC contributions at one corner, by changing one part at a time
noise: all
	$(PYTHON) tools/noise_breakdown.py --corner $(NOISE_CORNER)

# sizing table of every MOS device in the channel, from an operating point of the schematic
sizing:
	$(PYTHON) tools/sizing.py --corner $(CORNER)

# sequencer: Yosys to kit cells, then a SPICE subcircuit for the power testbench and an Icarus build for d_cosim
logic: $(SEQ)/sequencer.spice $(SEQ)/sequencer_cosim.vvp

$(SEQ)/sequencer.json $(SEQ)/sequencer.v: rtl/sequencer.sv
	mkdir -p $(SEQ)
	yosys -q -l $(SEQ)/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $<; \
	  synth -top sequencer -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; stat; \
	  write_json $(SEQ)/sequencer.json; write_verilog -noattr $(SEQ)/sequencer.v"

$(SEQ)/sequencer.spice: $(SEQ)/sequencer.json tools/spice_netlist.py
	$(PYTHON) tools/spice_netlist.py $< $(KIT)/spice/sg13g2_stdcell.spice --top sequencer \
	  --ports "clk rst_n enable test bias_en settle inject ready" --out $@

$(SEQ)/sequencer_cosim.vvp: $(SEQ)/sequencer.v benches/sequencer_cosim.v
	(echo '`timescale 1ns/10ps'; cat $(SEQ)/sequencer.v) > $(SEQ)/sequencer_gl.v
	iverilog -g2012 -o $@ -s sequencer_cosim benches/sequencer_cosim.v $(SEQ)/sequencer_gl.v \
	  $(KIT)/verilog/sg13g2_stdcell.v $(KIT)/verilog/sg13g2_udp.v 2> $(SEQ)/iverilog.log \
	  || (cat $(SEQ)/iverilog.log; exit 1)

# sequencer checks in Icarus: self-checking testbench on the RTL and on the netlist, reset test of the netlist
.PHONY: logic-check
logic-check:
	$(PYTHON) benches/logic.py --out build/logic --check

# strip network of the strip testbench
strip: build/strip/strip_network.spice

build/strip/strip_network.spice: tools/strip.py
	$(PYTHON) tools/strip.py --out $@

# drawn core: PCells by KLayout, placed and wired by gdstk, then Magic's netlist with its fingers merged
LAYOUT := build/layout

layout: $(LAYOUT)/core.gds $(LAYOUT)/core_extracted.spice

$(LAYOUT)/core.gds: layout/core.py layout/pcell.py blocks/csa.spice blocks/inject.spice
	$(PYTHON) layout/core.py --out $@

$(LAYOUT)/core_extracted.spice: $(LAYOUT)/core.gds layout/fingers.py blocks/core.spice
	signoff extract signoff/core.toml core -D fingers= --to $(LAYOUT)/magic -j 1
	$(PYTHON) layout/fingers.py $(LAYOUT)/magic/core.spice --out $@

# picture of the layout for the documents (committed)
picture: $(LAYOUT)/core.gds
	$(PYTHON) layout/picture.py $< doc/core_layout.png 1600 1000

# one testbench at one corner, e.g. make bench-pulse CORNER=ss_cold
$(addprefix bench-,$(BENCHES)): bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# typical-corner demonstration of the channel: pulse response, noise and the power-up sequence
demo: all
	signoff sim $(CONFIG) pulse --corner tt
	signoff sim $(CONFIG) enc --corner tt
	signoff sim $(CONFIG) wake --corner tt

# sequencer through the stock OpenROAD flow, with its route and timing figures
.PHONY: flow
flow:
	flow/run.sh build/flow

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/core.toml
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build spec

# records too long for CI, from the model fitted at tt, written to doc/records/ (failures too)
RECORDS := enc rate recovery
RECORD_RUN := build/records/signoff/spec/model/tt

.PHONY: records records-model $(addprefix records-,$(RECORDS))

records: $(addprefix records-,$(RECORDS))

records-model: all
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/records/signoff

$(addprefix records-,$(RECORDS)): records-%: records-model
	$(PYTHON) tools/records.py $* --run $(RECORD_RUN) --out doc/records/$*.md

# datasheet curves and results table from the last `make signoff`, e.g. make datasheet RUN_LABEL="... on commit abc1234"
RUN_LABEL ?= $(error give RUN_LABEL, the sign-off run that made build/signoff/aarix)
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/plots.py build/signoff/aarix --label "$(RUN_LABEL)" --out doc/plots
	$(PYTHON) tools/results.py build/signoff/aarix/spec/values.csv --label "$(RUN_LABEL)" --out doc/results.md
