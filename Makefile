# oxcade: build the library's views and test them
CARGO ?= cargo
PYTHON ?= python3
CELLS := ox_tap ox_inv_4
OXCADE := target/release/oxcade
RUST_SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
CELL_SOURCES := rules/sky130_ox16.toml $(foreach c,$(CELLS),cells/$(c)/$(c).cdl cells/$(c)/$(c).toml)

.PHONY: all gen test rust-test python-test signoff views clean

all: gen

$(OXCADE): $(RUST_SOURCES)
	$(CARGO) build --release --locked -p oxcade
	@touch $(OXCADE)

build/.views: $(OXCADE) $(CELL_SOURCES)
	$(OXCADE) gen $(CELLS)
	@touch $@

gen: build/.views

# copy freshly built LEF views over the committed ones, after a deliberate change
views: build/.views
	cp build/lef/ox16site.lef cells/ox16site.lef
	$(foreach c,$(CELLS),cp build/lef/$(c).lef cells/$(c)/$(c).lef;)

rust-test:
	$(CARGO) test --release --locked --workspace

python-test: build/.views
	OXROUTE_CASE_CMD="$(OXCADE) route" $(PYTHON) -m pytest -q tests/python

signoff: build/.views
	signoff run signoff/oxcade.toml; status=$$?; \
	echo "signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	echo "listed misses of the generator cases:"; grep -v '^#' tests/cases/gen/misses.txt; exit $$status

test: rust-test python-test signoff

clean:
	rm -rf build target
