# Gipicap flow. `make library` builds the written library, `make check` is what CI runs.

JOBS ?= $(shell nproc)
BUILD := build
GIPICAP := $(BUILD)/cmake/gipicap
CELLS := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_4 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtn_2 \
  sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__dfxbp_2
CORNERS := tt_025C_1v80 ss_100C_1v60

# Corners and cells left out of the written library stand on the pending list. They are
# still characterised, into left-out/, so that their errors can be measured.
LEFT_OUT := $(shell sed -n 's#^gipicap:liberty:\([A-Za-z0-9_]*\)/present.*#\1#p' signoff/pending)
WRITTEN := $(filter-out $(LEFT_OUT),$(CORNERS))
left_out_cells = $(shell sed -n 's#^gipicap:liberty:\([A-Za-z0-9_]*\)/$(1)/present.*#\1#p' signoff/pending)
written_cells = $(filter-out $(call left_out_cells,$(1)),$(CELLS))

# CI sample, rebuilt afresh at two workers and compared byte for byte below the first comment
# with the committed files, the Liberty built at eight and the crossings and device files at
# three: the clock gate's one arc at tt. dfrtp_1
# at tt left the sample when verify came to run every arc, and the clock gate at ss left it to
# leave room for the work still planned, as the budget in reports/performance.md says.
SAMPLE_JOBS := 2
SAMPLES := liberty/tt_025C_1v80/sky130_fd_sc_hd__dlclkp_4
SAMPLE_FILES := $(foreach sample,$(SAMPLES),$(foreach kind,lib crossings,$(sample).$(kind) $(BUILD)/rebuilt/$(sample).$(kind)))

# one device fit refitted afresh
DEVICE_SAMPLE := liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1

.PHONY: deps build library left-out device-report nets sta-nets verify verify-report unit rebuilt signoff pending check \
  kit-reference clean

deps:
	scripts/install-deps

build: deps
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo -DBUILD_TESTING=ON
	cmake --build $(BUILD)/cmake -j $(JOBS) --target gipicap

# tables, crossings and the device fit of each written cell and corner
library: build
	$(foreach corner,$(WRITTEN),$(GIPICAP) characterise $(addprefix --cell ,$(call written_cells,$(corner))) \
	  --corner $(corner) --out liberty --pending signoff/pending -j $(JOBS) && \
	  $(GIPICAP) devices $(addprefix --cell ,$(call written_cells,$(corner))) --corner $(corner) --out liberty \
	  -j $(JOBS) &&) true

left-out: build
	$(foreach corner,$(LEFT_OUT),$(GIPICAP) characterise $(addprefix --cell ,$(CELLS)) --corner $(corner) \
	  --out left-out --pending signoff/pending -j $(JOBS) && \
	  $(GIPICAP) devices $(addprefix --cell ,$(CELLS)) --corner $(corner) --out left-out -j $(JOBS) &&) \
	$(foreach corner,$(WRITTEN),$(if $(call left_out_cells,$(corner)),$(GIPICAP) characterise \
	  $(addprefix --cell ,$(call left_out_cells,$(corner))) --corner $(corner) --out left-out \
	  --pending signoff/pending -j $(JOBS) && $(GIPICAP) devices $(addprefix --cell ,$(call left_out_cells,$(corner))) \
	  --corner $(corner) --out left-out -j $(JOBS) &&)) true

# the nets of each written corner, their SPEF and the pi models against the whole trees
NETS_ARGS = $(addprefix --cell ,$(CELLS))
nets: build
	$(foreach corner,$(WRITTEN),$(GIPICAP) nets --corner $(corner) $(NETS_ARGS) --report reports/nets.md &&) true

sta-nets:
	scripts/sta-nets

# Every written cell on the acceptance and long nets of each written corner, the routed net in the
# form OpenROAD writes, and the short net on its receivers' own transistors, against direct ngspice
# runs, over every written arc. A figure that
# misses stands on the pending list as spec:verify:CELL/SET/FIGURE and is reported, not claimed.
# Both targets run committed sets, so a listed figure must still miss; verify-report also scores
# the stress set, which gates nothing but whose misses must be listed.
VERIFY_ARGS = --build $(BUILD)/verify -j $(JOBS) --pending signoff/pending --check-listed
verify_sets = --nets tests/cases/nets/$(1)/acceptance.spef --nets tests/cases/nets/$(1)/long.spef \
  --nets tests/cases/spef/routed.spef --transistor-nets tests/cases/nets/$(1)/short.spef
verify: build
	$(foreach corner,$(WRITTEN),$(GIPICAP) verify --corner $(corner) $(call verify_sets,$(corner)) \
	  $(addprefix --cell ,$(call written_cells,$(corner))) $(VERIFY_ARGS) --report $(BUILD)/verify/$(corner).md &&) true

verify-report: build
	$(foreach corner,$(WRITTEN),$(GIPICAP) verify --corner $(corner) $(call verify_sets,$(corner)) \
	  --score-nets tests/cases/nets/$(corner)/stress.spef $(VERIFY_ARGS) --report reports/verify.md &&) true

# every output group of the committed .devices files, and the common-source stage of dfrtp_1 Q at tt
device-report: build
	$(GIPICAP) common-source --cell sky130_fd_sc_hd__dfrtp_1 --corner tt_025C_1v80 --pin Q --out liberty
	python3 scripts/device_fit_report.py $(wildcard liberty/*/*.devices left-out/*/*.devices) \
	  --common-source liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.common_source --out reports/device-fit.md \
	  --command "make device-report at commit $$(git rev-parse --short HEAD)"

unit: build
	cmake --build $(BUILD)/cmake -j $(JOBS) --target unit_tests
	ctest --test-dir $(BUILD)/cmake --output-on-failure -j $(JOBS)

rebuilt: build
	rm -rf $(BUILD)/rebuilt
	$(foreach sample,$(SAMPLES),$(GIPICAP) characterise --cell $(notdir $(sample)) --corner $(notdir $(patsubst %/,%,$(dir $(sample)))) \
	  --out $(BUILD)/rebuilt/$(patsubst %/,%,$(dir $(patsubst %/,%,$(dir $(sample))))) --cache $(BUILD)/rebuilt/cache \
	  --build $(BUILD)/rebuilt --pending signoff/pending -j $(SAMPLE_JOBS) &&) true
	$(GIPICAP) devices --cell $(notdir $(DEVICE_SAMPLE)) --corner $(notdir $(patsubst %/,%,$(dir $(DEVICE_SAMPLE)))) \
	  --out $(BUILD)/rebuilt/liberty --build $(BUILD)/rebuilt -j $(SAMPLE_JOBS)
	$(GIPICAP) compare $(SAMPLE_FILES) $(DEVICE_SAMPLE).devices $(BUILD)/rebuilt/$(DEVICE_SAMPLE).devices
	$(foreach corner,$(WRITTEN),$(GIPICAP) nets --corner $(corner) $(NETS_ARGS) --out $(BUILD)/rebuilt/nets && \
	  for file in tests/cases/nets/$(corner)/*; do cmp $$file $(BUILD)/rebuilt/nets/$(corner)/$${file##*/} || exit 1; done &&) true

signoff:
	signoff run signoff/gipicap.toml -j $(JOBS)

pending:
	cat signoff/pending

check: unit rebuilt sta-nets verify signoff pending

# medians of the written library, the left-out corners and three netlists on the kit grid
kit-reference: build left-out
	scripts/kit-reference $(JOBS) "$(CELLS)" "$(CORNERS)" "$(LEFT_OUT)"

clean:
	rm -rf $(BUILD)
