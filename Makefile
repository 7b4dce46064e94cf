# managedgainsar: make size | sim | calib | gds | model | long | test
# CORNER is a specification corner (tt ss_cold ss_hot ff_cold ff_hot) or a process (tt ss ff),
# VDD and TEMP override its supply and temperature.
CORNER ?= tt
VDD ?=
TEMP ?=
PYTHON ?= python3
JOBS ?= $(shell nproc)
DRAWN = signoff/mgs_comp.toml signoff/mgs_resamp.toml
export CORNER VDD TEMP

.PHONY: size sim calib trim ctrl ctrl_flow gds layout model long test lint clean

size:                       ## gm/ID, gain, fT, delay and switch tables in size/
	$(PYTHON) size/sweep.py

# SEARCH=1: the trim search on transistors straight into a tone and an overload burst (review L-4)
sim:                        ## the whole converter on transistors, 64 conversions, d_cosim controller
	$(PYTHON) benches/$(if $(SEARCH),search_tone.py,adc.py)

calib:                      ## the trim search on transistors: final code, conversions, gain error, code error
	$(PYTHON) benches/calib.py

trim:                       ## k at all 16 trim codes on transistors (steps, span, k at the search's step)
	$(PYTHON) benches/trim.py

ctrl:                       ## the controller's RTL bench under Verilator
	bash benches/ctrl/run.sh

# The controller through the stock OpenROAD flow (sky130hd) in build/ctrl_flow, 3 cores, ~8 min:
# slack at ss and ff with 5% derates, the comparator loop, routing DRC, power at tt, area.
ctrl_flow:
	$(PYTHON) benches/ctrl_flow.py

lint:                       ## the controller through Verilator's lint and Yosys (read_slang)
	verilator --lint-only -Wall rtl/mgs_ctrl.sv
	verilator --lint-only -Wall --top-module mgs_ctrl_cosim rtl/mgs_ctrl.sv rtl/mgs_ctrl_cosim.sv
	yosys -q -p "read_slang rtl/mgs_ctrl.sv; synth -top mgs_ctrl; stat"

# The drawn core: the gdstk script writes build/gds/*.gds (never committed), then signoff judges
# each drawn block in its configuration of kind analog (DRC, LVS, extraction, its row).
gds: layout
	for cfg in $(DRAWN); do signoff run $$cfg -j $(JOBS) || exit 1; done

layout:                     ## the GDS of the drawn blocks into build/gds, the amplifier's merged extraction
	$(PYTHON) layout/core.py build/gds
	$(PYTHON) layout/extract.py mgs_resamp

model:                      ## the model bench at CORNER: its block sims, SNDR, NTF, error budget; plots in docs/
	$(PYTHON) model/plots.py docs

long:                       ## the model on 200 mismatch samples a corner and its spectra, into docs/ (not in CI)
	$(PYTHON) model/long.py --jobs $(JOBS)

# The sign-off: every signoff configuration, then the pending list. Only a last line of
# SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending.
test:
	bash tools/test.sh $(JOBS)

clean:
	rm -rf build
