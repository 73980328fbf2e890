# Build every view from source, run our tests and the sign-off.
KIT ?= sky130
CARGO ?= cargo
RIGPAIR := target/debug/rigpair
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs kits/*.toml)

.PHONY: all views test misses rules signoff check update-views nodeset nodeset-rc clean

all: views

$(RIGPAIR): $(SOURCES)
	$(CARGO) build --locked

views: $(RIGPAIR)
	rm -rf build/$(KIT)/gds build/$(KIT)/spice build/$(KIT)/lef
	$(RIGPAIR) build --kit $(KIT) --out build/$(KIT)

test:
	$(CARGO) test --locked

# The listed misses are ignored tests, each with its row in signoff/pending; they are run and printed, and
# their failures do not stop the build.
misses:
	@echo "Listed misses (signoff/pending, rigpair:miss:*):"
	-$(CARGO) test --locked --no-fail-fast -- --ignored

# Our own layout rules on the built GDS: every matched group in a closed guard ring of its own
rules: views
	python3 rules/guard_ring.py --kit $(KIT) build/$(KIT)/gds/*.gds

signoff: views
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending
	signoff run signoff/s2d_$(KIT).toml

check: test misses rules signoff

# Copy freshly built text views over the committed ones, after a change that moves them.
update-views: views
	mkdir -p views/$(KIT)
	rm -rf views/$(KIT)/spice views/$(KIT)/lef
	cp -r build/$(KIT)/spice build/$(KIT)/lef views/$(KIT)/

# Starting guesses for the benches, from the tt operating point of the extracted converter, under the
# names that the benches simulate; run after a change that moves that point or renames a net.
nodeset: views
	signoff extract signoff/s2d_$(KIT).toml s2d
	python3 benches/nodeset.py build/extracted/s2d.spice > signoff/s2d_nodeset.spice.new
	mv signoff/s2d_nodeset.spice.new signoff/s2d_nodeset.spice

# The same from the extraction with wire resistance, for signoff/s2d_$(KIT)_rc.toml outside CI
nodeset-rc: views
	signoff extract signoff/s2d_$(KIT)_rc.toml s2d
	python3 benches/nodeset.py build/extracted/s2d.spice > signoff/s2d_nodeset_rc.spice.new
	mv signoff/s2d_nodeset_rc.spice.new signoff/s2d_nodeset_rc.spice

clean:
	rm -rf build target
