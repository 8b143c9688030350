# ----------------------------------------------------------------------------
# Makefile    SEAM builds, benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/seam.toml
MERGED  := build/extracted/seam_core_merged.spice

.PHONY: all setup conversion bench pytest layout extracted signoff test times crossings mismatch300 clean

# DC conversion at the typical corner, printing the decoded values
all: setup conversion

# Python packages, once per change of requirements.txt
setup: build/setup.done

build/setup.done: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The run takes about 12 minutes, so its log is followed while it runs and
# each decoded value shows as soon as its input is done.
CONVERSION_LOG := build/signoff/seam.sim.conversion/spec/conversion/tt/command.log
conversion: setup $(MERGED)
	rm -rf build/signoff/seam.sim.conversion
	@$(SIGNOFF) sim $(CONFIG) conversion --corner tt > build/conversion.txt 2>&1 & run=$$!; \
	until [ -f $(CONVERSION_LOG) ] || ! kill -0 $$run 2>/dev/null; do sleep 1; done; \
	if [ -f $(CONVERSION_LOG) ]; then tail -n +1 -f --pid=$$run $(CONVERSION_LOG); fi; \
	wait $$run; status=$$?; cat build/conversion.txt; exit $$status

# one bench at one corner while designing: make bench BENCH=dac1 CORNER=ss_hot
CORNER ?= tt
bench: $(MERGED)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: setup
	$(PYTHON) -m pytest -q tests

# phase gates logic bench and reset test in Icarus
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py

# phase gates through the kit's OpenROAD flow, routed timing, in build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

# decimation filter through the kit's OpenROAD flow, routed timing, in build/flow_decimator
.PHONY: flow-decimator flow-decimator-known-answer
flow-decimator:
	$(PYTHON) flow/run_decimator.py

# decimator flow figures against known answers, on the last routed run
DECIMATOR_KNOWN_ANSWER_DIR ?= /tmp/seam_decimator_flow_known_answer
flow-decimator-known-answer:
	$(PYTHON) tools/decimator_flow_known_answer.py $(DECIMATOR_KNOWN_ANSWER_DIR)

# comparator offset bench against known offset currents, in a scratch folder
KNOWN_ANSWER_DIR ?= /tmp/seam_comparator_known_answer
.PHONY: comparator-known-answer
comparator-known-answer:
	$(PYTHON) tools/comparator_known_answer.py $(KNOWN_ANSWER_DIR)

# decimator testbench and reset test in Icarus, against the golden model
.PHONY: decimator decimator-cases
decimator:
	$(PYTHON) benches/decimator.py

# decimator vectors from the model, expected words from the golden model
decimator-cases:
	$(PYTHON) tests/cases/make_decimator_cases.py

# drawn core, build/layout/seam_core.gds
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/seam_core.py -rd out=build/layout/seam_core.gds

# Magic's extraction of the drawn core with its parallel fingers merged
extracted: layout
	$(SIGNOFF) extract tools/extract.toml seam_core
	$(PYTHON) tools/merge_fingers.py build/extracted/seam_core.spice build/extracted/seam_core_merged.spice

# The benches simulate the extracted core. Targets that only run benches
# build it when it is missing, so run make extracted after a layout change.
$(MERGED):
	$(MAKE) extracted

# both configurations whole, the drawn core first; either verdict can fail the run
signoff: extracted
	@status=0; \
	for config in signoff/seam_core.toml $(CONFIG); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: pytest signoff

# short benches at the corners between the locked ones, into doc/crossings.md
crossings: setup $(MERGED)
	bash tools/crossings.sh

# dac1 and offset with 300 mismatch samples at tt; the dac1 set alone took
# 70 minutes on 8 cores shared with other runs, the offset set about 7
mismatch300: setup $(MERGED)
	@$(SIGNOFF) sim $(CONFIG) dac1 offset --corner tt --samples 300 --out build/mismatch300 \
	    > build/mismatch300.txt 2>&1; status=$$?; cat build/mismatch300.txt; exit $$status

# The model sweeps run the model bench at every corner for its parameters,
# then the model alone. A row that the bench misses does not stop them.
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot
.PHONY: overload spectrum

# largest stable DC input and overload recovery, into doc/overload.md
overload: setup $(MERGED)
	-$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/model/overload_runs
	$(PYTHON) model/overload.py build/model/overload_runs doc/overload.md

# spectra, SNDR against level and jitter, DC transfer, as CSV in build/model/spectrum
spectrum: setup $(MERGED)
	-$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/model/spectrum_runs
	$(PYTHON) model/spectrum.py build/model/spectrum_runs build/model/spectrum

# datasheet plots from make spectrum and the last sign-off
.PHONY: datasheet
datasheet: setup
	$(PYTHON) tools/datasheet_plots.py --model build/model/spectrum --signoff build/signoff/seam --out doc

# CHOP mode at every corner: the offset testbench with 30 samples, the
# parked chopper with 8 and the conversion, into doc/chop.md
CHOP_CORNERS := tt,ss_cold,ss_hot,ff_hot
.PHONY: chop drift drift-chop
chop: setup $(MERGED)
	rm -rf build/chop
	-$(SIGNOFF) sim $(CONFIG) offset_chop --corner $(CHOP_CORNERS) --samples 30 --out build/chop/offset
	-$(SIGNOFF) sim $(CONFIG) offset_parked --corner $(CHOP_CORNERS) --samples 8 --out build/chop/parked
	-$(SIGNOFF) sim $(CONFIG) conversion_chop --corner $(CHOP_CORNERS) --out build/chop/conversion
	$(PYTHON) tools/chop_record.py build/chop doc/chop.md

# offset drift from -40 C to 105 C, 30 samples at tt, both modes
drift: setup $(MERGED)
	$(PYTHON) tools/drift.py --bench offset --figure offset_pct --out doc/drift_offset.md

drift-chop: setup $(MERGED)
	$(PYTHON) tools/drift.py --bench offset_chop --figure offset_pct --out doc/drift_offset_chop.md

# reading noise, noise-free bits and step settling of the decimator's words,
# from the model with each corner's block figures, into doc/readings.md
READINGS_RUN ?= make readings at commit $(shell git rev-parse --short HEAD)
.PHONY: readings
readings: setup $(MERGED)
	rm -rf build/readings
	$(SIGNOFF) sim $(CONFIG) readings --corner $(MODEL_CORNERS) -j 2 --out build/readings/base
	$(SIGNOFF) sim $(CONFIG) readings_chop --corner tt,ss_hot -j 2 --out build/readings/chop
	$(PYTHON) tools/readings_record.py build/readings/base build/readings/chop --run "$(READINGS_RUN)"

# wall time of every run of the last sign-off
times:
	$(PYTHON) tools/bench_times.py

clean:
	rm -rf build .pytest_cache
