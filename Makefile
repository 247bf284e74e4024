PYTHON ?= python3
BLOCK ?= biquad
STAMP := build/.installed

export OMP_NUM_THREADS := 1

.PHONY: all install tables bench-tables size netlist layout rc views guard extract check test signoff mc300 clean

all: tables netlist layout rc extract

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	mkdir -p build && touch $@

install: $(STAMP)

tables: $(STAMP)
	$(PYTHON) -m tenon_sizer.cli tables

bench-tables: $(STAMP)
	$(PYTHON) -m tenon_sizer.gmid.sweep bench

# Rewrites the committed design from the specification and the tables
size: $(STAMP)
	$(PYTHON) -m tenon_sizer.cli size specs/$(BLOCK).toml

netlist: $(STAMP)
	$(PYTHON) -m tenon_sizer.cli netlist $(BLOCK)

layout: $(STAMP)
	$(PYTHON) -m tenon_sizer.cli layout $(BLOCK)

# The layout step extracts too; this catches a schematic that changed after it
rc: netlist layout
	$(PYTHON) -m tenon_sizer.layout.resistance

# The symbol and LEF that the sign-off compares with the committed copies
views: layout veriloga
	$(PYTHON) -m tenon_sizer.cli views $(BLOCK)

guard: layout
	$(PYTHON) -m tenon_sizer.layout.guard build/gds/transconductor.gds
	$(PYTHON) -m tenon_sizer.layout.guard build/gds/transconductor_q.gds
	$(PYTHON) -m tenon_sizer.layout.guard build/gds/biquad.gds

extract: netlist layout rc
	signoff extract signoff/$(BLOCK).toml

test: tables netlist layout
	$(PYTHON) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

signoff: netlist layout rc views
	signoff run signoff/$(BLOCK).toml

check: test guard signoff

clean:
	rm -rf build spec

# The biquad's Verilog-A model from its characterisation, compiled by OpenVAF; signoff's
# biquad_model bench and the rebuilt check read build/veriloga, so this runs before it
.PHONY: veriloga

veriloga: $(STAMP)
	$(PYTHON) -m tenon_sizer.views.veriloga

# 300 mismatch samples of the extracted biquad at tt, each also started from a supply ramp at the
# bench's control and at the bottom of the range, with the sign-off run's 30 beside them
# signoff sim exits 1 when a row misses, which node_offset does, so its status is not taken. The old
# runs are removed first, and the report fails unless the mismatch run holds all 300 samples, each
# start-up run the same ones, and every sample's figures read
# The start-up at the bottom of the range runs 3 ms, because the ringing there at 2.5 kHz and Q near
# 2.9 takes about 2 ms to fall inside the settled band
MC_JOBS ?= 2

mc300: netlist layout rc
	rm -rf build/mc300 build/mc300_startup build/mc300_bottom
	-signoff sim signoff/biquad.toml mismatch --corner tt --samples 300 -j $(MC_JOBS) --out build/mc300
	-signoff sim signoff/biquad.toml startup --corner tt --samples 300 -j $(MC_JOBS) --out build/mc300_startup
	-signoff sim signoff/biquad.toml startup --corner tt --samples 300 -j $(MC_JOBS) --at vc=-1.45 --at stop=3m \
		--out build/mc300_bottom
	$(PYTHON) -m tenon_sizer.measure.montecarlo build/mc300/spec/mismatch doc/monte_carlo.md \
		--compare build/signoff/biquad/spec/mismatch --startup build/mc300_startup/spec/startup \
		--startup build/mc300_bottom/spec/startup --command "make mc300" --expect 300

# The characterisation bench at twelve controls and the five sign-off corners on the RC netlists, the
# distortion at 8 kHz against amplitude and the mismatch bench's 30 samples at tt, collected into the
# committed tables under views that the Verilog-A model and the datasheet read
# signoff sim exits 1 when a row misses, which node_offset does under mismatch, so that status is not
# taken, and the writer fails unless all 30 samples read
CHARACTERISE_JOBS ?= 3
CHARACTERISE = $(PYTHON) -m tenon_sizer.measure.characterisation --command "make characterise"

.PHONY: characterise

characterise: netlist layout rc
	rm -rf build/characterise build/characterise_distortion build/characterise_mismatch
	signoff sim signoff/biquad.toml biquad_characterise --corner tt,ss_hot,ff_cold,sf,fs \
		-j $(CHARACTERISE_JOBS) --out build/characterise
	signoff sim signoff/biquad.toml biquad_distortion --corner tt --at swing=0.25,0.5,1,1.5,2 \
		-j $(CHARACTERISE_JOBS) --out build/characterise_distortion
	-signoff sim signoff/biquad.toml mismatch --corner tt --samples 30 -j $(CHARACTERISE_JOBS) \
		--out build/characterise_mismatch
	$(CHARACTERISE) table build/characterise/spec/biquad_characterise views/biquad_characterisation.csv \
		--response views/biquad_response.csv
	$(CHARACTERISE) distortion build/characterise_distortion/spec/biquad_distortion views/biquad_distortion.csv
	$(CHARACTERISE) mismatch build/characterise_mismatch/spec/mismatch views/biquad_mismatch.csv --expect 30
