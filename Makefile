# oxcade: build the library's views and test them
CARGO ?= cargo
PYTHON ?= python3
# the library's cells are those of the sign-off configuration
CELLS := $(shell python3 -c 'import tomllib; print(" ".join(tomllib.load(open("signoff/oxcade.toml", "rb"))["library"]["cells"]))')
ifeq ($(strip $(CELLS)),)
$(error no cells read from signoff/oxcade.toml)
endif
# generator cases judged by signoff/gen_cases.toml
GEN_CASES := nand2 nand3 nor2 inv_chain cross_pair dcvs_xor2 dcvs_xor2_wide dcvs_mux2 dnand3 buf8_size \
	inv1 inv3 buf min_width mixed_widths fits_row
# the nearest kit cells, extracted for the kit delay bench and its tests
KIT_CELLS := sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__xor2_2
OXCADE := target/release/oxcade
RUST_SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
CELL_SOURCES := rules/sky130_ox16.toml $(foreach c,$(CELLS),cells/$(c)/$(c).cdl cells/$(c)/$(c).toml)

.PHONY: all gen extract char gen-cases test format rust-test python-test signoff signoff-cases views clean
CORNERS := tt ss
LIBRARY_tt := build/lib/oxcade__tt_025C_1v80.lib
LIBRARY_ss := build/lib/oxcade__ss_100C_1v60.lib

all: gen extract char

$(OXCADE): $(RUST_SOURCES)
	$(CARGO) build --release --locked -p oxcade
	@touch $(OXCADE)

build/.views: $(OXCADE) $(CELL_SOURCES)
	$(OXCADE) gen $(CELLS)
	@touch $@

gen: build/.views

# the netlists that characterisation and sign-off simulate
build/.extracted: build/.views
	signoff extract signoff/oxcade.toml $(CELLS) $(KIT_CELLS)
	@touch $@

extract: build/.extracted

# one ngspice process for each cell and corner, so make -j shares the cores
define characterise
build/char/$(2)/$(1)/$(1).lib: build/.extracted cells/$(1)/$(1).toml
	$(OXCADE) char $(1) --corner $(2)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call characterise,$(cell),$(corner)))))

$(LIBRARY_tt): $(foreach c,$(CELLS),build/char/tt/$(c)/$(c).lib)
	$(OXCADE) lib $(CELLS) --corner tt

$(LIBRARY_ss): $(foreach c,$(CELLS),build/char/ss/$(c)/$(c).lib)
	$(OXCADE) lib $(CELLS) --corner ss

char: $(LIBRARY_tt) $(LIBRARY_ss)

# a case that fails to generate is reported here and then fails in signoff for want of a layout
build/.gen_cases: $(OXCADE) rules/sky130_ox16.toml $(shell find tests/cases/gen -name '*.cdl' -o -name '*.toml')
	@failed=""; for c in $(GEN_CASES); do \
	    $(OXCADE) gen $$c --root tests/cases/gen/$$c --rules rules/sky130_ox16.toml --out build/gen_cases || failed="$$failed $$c"; \
	done; if [ -n "$$failed" ]; then echo "generator cases that did not generate:$$failed"; fi
	@touch $@

gen-cases: build/.gen_cases

# copy freshly built LEF, Liberty and Verilog views over the committed ones, after a deliberate change
views: build/.views char
	cp build/lef/ox16site.lef cells/ox16site.lef
	$(foreach c,$(CELLS),cp build/lef/$(c).lef cells/$(c)/$(c).lef;)
	mkdir -p lib
	cp $(LIBRARY_tt) $(LIBRARY_ss) lib/
	$(foreach c,$(CELLS),cp build/verilog/$(c).v cells/$(c)/$(c).v;)

format:
	$(CARGO) fmt --all -- --check

rust-test:
	$(CARGO) test --release --locked --workspace

python-test: build/.views build/.extracted
	OXCADE_ROUTE_CMD="$(OXCADE) route" $(PYTHON) -m pytest -q tests/python

signoff: build/.views char
	signoff run signoff/oxcade.toml; status=$$?; \
	echo "signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	echo "listed misses of the generator cases:"; grep -v '^#' tests/cases/gen/misses.txt || echo "  none"; exit $$status

signoff-cases: build/.views build/.gen_cases
	signoff run signoff/gen_cases.toml --only drc,lvs,abutment,lef

test: format rust-test python-test signoff-cases signoff

clean:
	rm -rf build target
