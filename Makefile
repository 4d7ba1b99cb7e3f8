# fustic-lane: 5.8 GHz transformer-feedback LNA on IHP SG13G2

CONFIG := signoff/lna.toml
PDK_ROOT ?= /opt/pdk
BENCHES := pair_op bias sparams noise model detector top logic

# The project's own Python environment, which the tester post and the layout
# script need as much as the tests do.
VENV := build/venv
PYTHON := $(VENV)/bin/python3

.PHONY: all check test signoff typical pending clean netlists venv layout antenna
all: venv netlists decoder layout

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check ".[test,layout]"
	touch $@

# regular netlists typed out by their scripts
netlists: spice/lna_pair.spice spice/lna_detector.spice

spice/lna_%.spice: spice/gen_lna_%.py
	python3 $<

# core layout from the kit's device cells
layout: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py $(VENV)/installed
	$(PYTHON) layout/lna_core.py

# pictures of the whole IP and of the pair's and detector's matching
doc/lna_core.png: layout/lna_core.py build/gds/lna_ip.gds $(VENV)/installed
	$(PYTHON) layout/lna_core.py --picture-of build/gds/lna_ip.gds --png $@ --size 560 1000

doc/lna_core_matching.png: layout/lna_core.py build/gds/lna_core.gds $(VENV)/installed
	$(PYTHON) layout/lna_core.py --picture-of build/gds/lna_core.gds --png $@ --window 50 -6 122 128 --size 600 1000

# The kit's antenna deck on each drawn cell, which signoff does not run. A
# missing GDS or an unread report fails as an error would.
ANTENNA_CELLS := lna_core lna_ip

antenna: $(ANTENNA_CELLS:%=build/gds/%.gds) $(VENV)/installed
	$(PYTHON) layout/antenna.py --run-dir build/antenna $(ANTENNA_CELLS:%=build/gds/%.gds)

# README test command: unit tests, then the antenna check and the whole
# sign-off, each run even when the other fails
check: test
	status=0; \
	$(MAKE) antenna || status=1; \
	$(MAKE) signoff || status=1; \
	exit $$status

test: venv
	$(PYTHON) -m pytest -q

# every configuration in signoff/, each run whole even when another fails
# lna_ip takes the decoder's flow, so it is built here rather than in all,
# and a failed build leaves signoff/ip.toml to fail on its missing views.
signoff: all
	status=0; \
	$(MAKE) ip || status=1; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# main benches once each at the typical corner, without mismatch samples
typical: all
	for bench in $(BENCHES) flow; do signoff sim $(CONFIG) $$bench --corner typical --samples 0 || exit 1; done

# Outside CI: each block's shortest bench once at every crossing of the
# specification's ranges, and 100 mismatch samples at typical. The figures
# are recorded in doc/corners.rst.
CROSSINGS := ss_cold_high ff_hot_low \
	ss_bcs_cold_low ss_bcs_hot_low ss_bcs_cold_high ss_bcs_hot_high \
	ff_wcs_cold_low ff_wcs_hot_low ff_wcs_cold_high ff_wcs_hot_high
SHORT_BENCHES := pair_op bias detector_law mux_ron sparams noise

.PHONY: crossings mismatch
crossings: all
	mkdir -p build/records
	for corner in $(CROSSINGS); do \
	    for bench in $(SHORT_BENCHES); do \
	        signoff sim corners/crossings.toml $$bench --corner $$corner --samples 0; \
	    done; \
	done 2>&1 | tee build/records/crossings.log

mismatch: all
	mkdir -p build/records
	for bench in detector_law sparams; do \
	    signoff sim $(CONFIG) $$bench --corner typical --samples 100; \
	done 2>&1 | tee build/records/mismatch.log

# Outside CI: the core's wiring resistance. The sparams and noise benches run
# at typical on the C-only sign-off netlist and on an RC extraction of the
# same layout, and the figures of both gains are printed side by side.
RC_CONFIG := build/rc/lna_rc.toml
RC_FIGURES := s21_db s11_db s12_db nf_db s21_low_db s11_low_db s12_low_db nf_low_db step_db

.PHONY: rc-check
rc-check: all
	mkdir -p build/rc build/records
	# The noise shares post finds no pair devices by name in the RC netlist,
	# so the copy drops it and keeps the deck's own nf_db.
	sed -e 's/^parasitics = "c"$$/parasitics = "rc"/' -e '/fustic_lane.noise_shares/d' $(CONFIG) > $(RC_CONFIG)
	test $$(grep -c '^parasitics = "rc"' $(RC_CONFIG)) = 1
	for config in $(CONFIG) $(RC_CONFIG); do \
	    for bench in sparams noise; do \
	        signoff sim $$config $$bench --corner typical --samples 0 | grep "^$$bench typical:" | sed "s|^|$$config |"; \
	    done; \
	done > build/records/rc_check.log
	awk 'BEGIN { split("$(RC_FIGURES)", names, " ") } \
	    { gsub(",", ""); for (i = 4; i <= NF; i++) { split($$i, pair, "="); value[$$1, pair[1]] = pair[2] } } \
	    END { printf "%-8s %10s %10s %10s\n", "figure", "C only", "RC", "RC - C"; \
	          for (k = 1; k in names; k++) { c = value["$(CONFIG)", names[k]]; r = value["$(RC_CONFIG)", names[k]]; \
	              printf "%-8s %10.3f %10.3f %10.3f\n", names[k], c, r, r - c } }' build/records/rc_check.log

# Outside CI: the datasheet runs and their plots in doc/, and the model's
# NF, P1dB and IIP3 against transistor runs, recorded in doc/model.rst
.PHONY: datasheet model-check step-linearity
datasheet: all
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/linearity.py

model-check: all
	$(PYTHON) doc/linearity.py --model-check

# Outside CI: P1dB, two-tone IIP3, the strong-signal limits and the off
# switches' currents in both gains, recorded in doc/sizing.rst
step-linearity: all
	$(PYTHON) doc/linearity.py

pending:
	@cat signoff/pending

clean:
	rm -rf build spec

# lna_decoder synthesis to SG13G2 standard cells
DECODER_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECODER_LIBERTY := $(DECODER_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DECODER_CELL_SPICE := $(DECODER_KIT)/spice/sg13g2_stdcell.spice

.PHONY: decoder
decoder: build/lna_decoder.spice build/lna_decoder_gates.v

# Cell blackboxes
# write_spice connects instances by position, so the blackboxes take their pin
# order from the kit's SPICE subcircuits with VDD and VSS left off.
build/sg13g2_stdcell_stubs.v: $(DECODER_CELL_SPICE)
	mkdir -p build
	awk 'tolower($$1) == ".subckt" { \
	    pins = ""; \
	    for (i = 3; i <= NF - 2; i++) pins = pins (i > 3 ? ", " : "") $$i; \
	    print "(* blackbox *) module " $$2 " (" pins ");"; \
	    if (pins != "") print "  inout " pins ";"; \
	    print "endmodule" }' $< > $@

# Synthesis and netlist
# en_low is gain_low itself, so insbuf gives it a buffer cell. Without one
# write_spice joins the two ports with a jumper source and the flow gets an
# assign. The supplies are appended after write_spice, which knows no power
# pins. The build stops if Yosys had to guess a cell's pin order or wrote a
# jumper source.
build/lna_decoder.spice build/lna_decoder_gates.v &: rtl/lna_decoder.sv build/sg13g2_stdcell_stubs.v
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/lna_decoder_synth.log -p " \
	    read_slang rtl/lna_decoder.sv --top lna_decoder; \
	    synth -flatten -top lna_decoder; \
	    abc -liberty $(DECODER_LIBERTY); \
	    opt_clean -purge; \
	    insbuf -buf sg13g2_buf_1 A X; \
	    read_verilog -lib build/sg13g2_stdcell_stubs.v; \
	    setattr -mod -unset top lna_decoder; \
	    tee -o build/lna_decoder_cells.txt stat -liberty $(DECODER_LIBERTY); \
	    write_verilog -noattr build/lna_decoder_gates.v; \
	    write_spice -neg vss -pos vdd build/lna_decoder_raw.spice"
	! grep -q "Guessing order" build/lna_decoder_synth.log
	! grep -q "^[Vv]" build/lna_decoder_raw.spice
	awk 'tolower($$1) == ".subckt" { $$1 = ".subckt"; print $$0 " vdd vss"; next } \
	    tolower($$1) == ".ends" { print ".ends " $$2; next } \
	    /^X/ { cell = $$NF; $$NF = "vdd vss " cell; print; next } \
	    { print }' build/lna_decoder_raw.spice > build/lna_decoder.spice

# lna_decoder logic bench and stock OpenROAD flow, by hand
.PHONY: logic flow
logic: decoder venv
	$(PYTHON) tb/run_logic.py

flow: decoder venv
	$(PYTHON) flow/run_flow.py

# The flow's routed and filled decoder with its LVS netlist, for lna_ip
FLOW_SOURCES := $(wildcard flow/*.tcl flow/*.sdc) flow/config.mk flow/run_flow.py

build/gds/lna_decoder.gds build/lna_decoder.cdl &: $(FLOW_SOURCES) build/lna_decoder_gates.v $(VENV)/installed
	$(PYTHON) flow/run_flow.py

# Whole IP: lna_core and the decoder's block, and its LEF abstract
.PHONY: ip
ip: build/gds/lna_ip.gds build/lef/lna_ip.lef

build/gds/lna_ip.gds: layout/lna_ip.py build/gds/lna_core.gds build/gds/lna_decoder.gds
	$(PYTHON) layout/lna_ip.py

build/lef/lna_ip.lef: layout/lna_ip_lef.py build/gds/lna_ip.gds
	$(PYTHON) layout/lna_ip_lef.py
