# Gipicap flow. `make library` builds the written library, `make check` is what CI runs.

JOBS ?= $(shell nproc)
BUILD := build
GIPICAP := $(BUILD)/cmake/gipicap
CELLS := sky130_fd_sc_hd__dfrtp_1
CORNERS := tt_025C_1v80 ss_100C_1v60

# corners left out of the written library stand on the pending list
LEFT_OUT := $(shell sed -n 's#^gipicap:liberty:\([A-Za-z0-9_]*\)/present.*#\1#p' signoff/pending)
WRITTEN := $(filter-out $(LEFT_OUT),$(CORNERS))

# CI sample, rebuilt afresh at two workers and compared byte for byte below the first
# comment with the committed files, which were built at eight
SAMPLE_CELL := sky130_fd_sc_hd__dfrtp_1
SAMPLE_CORNER := tt_025C_1v80
SAMPLE_JOBS := 2
SAMPLE_FILES := $(foreach kind,lib crossings,liberty/$(SAMPLE_CORNER)/$(SAMPLE_CELL).$(kind) \
  $(BUILD)/rebuilt/liberty/$(SAMPLE_CORNER)/$(SAMPLE_CELL).$(kind))

.PHONY: deps build library left-out unit rebuilt signoff pending check kit-reference clean

deps:
	scripts/install-deps

build: deps
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo -DBUILD_TESTING=ON
	cmake --build $(BUILD)/cmake -j $(JOBS) --target gipicap

library: build
	$(GIPICAP) characterise $(addprefix --cell ,$(CELLS)) $(addprefix --corner ,$(WRITTEN)) \
	  --out liberty --pending signoff/pending -j $(JOBS)

# left-out corners are still characterised, into build/, so that their medians can be measured
left-out: build
	$(if $(LEFT_OUT),$(GIPICAP) characterise $(addprefix --cell ,$(CELLS)) $(addprefix --corner ,$(LEFT_OUT)) \
	  --out $(BUILD)/left-out/liberty --pending signoff/pending -j $(JOBS),@echo "no corner is left out")

unit: build
	cmake --build $(BUILD)/cmake -j $(JOBS) --target unit_tests
	ctest --test-dir $(BUILD)/cmake --output-on-failure -j $(JOBS)

rebuilt: build
	rm -rf $(BUILD)/rebuilt
	$(GIPICAP) characterise --cell $(SAMPLE_CELL) --corner $(SAMPLE_CORNER) --out $(BUILD)/rebuilt/liberty \
	  --cache $(BUILD)/rebuilt/cache --build $(BUILD)/rebuilt --pending signoff/pending -j $(SAMPLE_JOBS)
	$(GIPICAP) compare $(SAMPLE_FILES)

signoff:
	signoff run signoff/gipicap.toml -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: unit rebuilt signoff pending

# medians of the written library, the left-out corners and three netlists on the kit grid
kit-reference: build left-out
	scripts/kit-reference $(JOBS) "$(CELLS)" "$(CORNERS)" "$(LEFT_OUT)"

clean:
	rm -rf $(BUILD)
