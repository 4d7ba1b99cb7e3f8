# fustic-lane: 5.8 GHz transformer-feedback LNA on IHP SG13G2

PYTHON ?= python3
CONFIG := signoff/lna.toml
PDK_ROOT ?= /opt/pdk
BENCHES := pair_op sparams noise detector top

.PHONY: all check test signoff typical pending clean netlists
all: netlists decoder

# regular netlists typed out by their scripts
netlists: spice/lna_pair.spice spice/lna_detector.spice

spice/lna_%.spice: spice/gen_lna_%.py
	$(PYTHON) $<

# README test command: unit tests, then the whole sign-off
check: test
	$(MAKE) signoff

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run $(CONFIG)

# main benches at the typical corner, one after another
typical: all
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner typical || exit 1; done

pending:
	@cat signoff/pending

clean:
	rm -rf build spec

# lna_decoder synthesis to SG13G2 standard cells
DECODER_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECODER_LIBERTY := $(DECODER_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DECODER_CELL_SPICE := $(DECODER_KIT)/spice/sg13g2_stdcell.spice

.PHONY: decoder
decoder: build/lna_decoder.spice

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
# The supplies are appended after write_spice, which knows no power pins. The
# build stops if Yosys had to guess a cell's pin order or wrote a jumper source.
build/lna_decoder.spice: rtl/lna_decoder.sv build/sg13g2_stdcell_stubs.v
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/lna_decoder_synth.log -p " \
	    read_slang rtl/lna_decoder.sv --top lna_decoder; \
	    synth -flatten -top lna_decoder; \
	    abc -liberty $(DECODER_LIBERTY); \
	    opt_clean -purge; \
	    read_verilog -lib build/sg13g2_stdcell_stubs.v; \
	    setattr -mod -unset top lna_decoder; \
	    tee -o build/lna_decoder_cells.txt stat -liberty $(DECODER_LIBERTY); \
	    write_spice -neg vss -pos vdd build/lna_decoder_raw.spice"
	! grep -q "Guessing order" build/lna_decoder_synth.log
	! grep -q "^[Vv]" build/lna_decoder_raw.spice
	awk 'tolower($$1) == ".subckt" { $$1 = ".subckt"; print $$0 " vdd vss"; next } \
	    tolower($$1) == ".ends" { print ".ends " $$2; next } \
	    /^X/ { cell = $$NF; $$NF = "vdd vss " cell; print; next } \
	    { print }' build/lna_decoder_raw.spice > $@
