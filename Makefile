PYTHON ?= python3
CONFIG := signoff/hogslice.toml

.PHONY: all channel rtl layout extract plots test lane lane-half model logic flow crossed mismatch-corners signoff clean

all: channel rtl layout extract

channel: benches/channel.spice

benches/channel.spice: model/channel.py
	$(PYTHON) model/channel.py

include rtl/Makefile.inc

# LAYOUT
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/hs_slicer.gds

build/layout/hs_slicer.gds: layout/hs_slicer.py layout/rows.py
	mkdir -p build/layout
	$(KLAYOUT) -r layout/hs_slicer.py

doc/plots/slicer_layout.png: build/layout/hs_slicer.gds layout/plot_layout.py
	$(KLAYOUT) -r layout/plot_layout.py -rd source=$< -rd image=$@

# signoff's own extraction of the slicer, with its parallel fingers merged for the lane benches
extract: build/extracted/hs_slicer_merged.spice

build/extracted/hs_slicer.spice: build/layout/hs_slicer.gds cells/hs_slicer.spice
	signoff extract signoff/hs_slicer.toml hs_slicer

build/extracted/hs_slicer_merged.spice: build/extracted/hs_slicer.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

plots: doc/plots/slicer_layout.png

test: channel
	$(PYTHON) -m pytest -q tests

lane: channel extract
	signoff sim $(CONFIG) lane --corner typical

model: channel extract
	signoff sim $(CONFIG) model --corner typical

# The lane at 625 MBd, run by hand and never by CI; its results are in doc/notes/half_speed.md. The
# bench entry goes only into a copy of the configuration under build/, because CI runs every bench
# of the configurations in signoff/.
HALF_CONFIG := build/lane_half/half.toml

lane-half: channel rtl extract
	mkdir -p build/lane_half
	cp $(CONFIG) $(HALF_CONFIG)
	printf '%s\n' '' '[[bench]]' 'name = "lane_half"' 'command = "python3 benches/lane_half.py"' \
	  'cell = ["hs_term", "hs_ctle", "hs_fanout", "hs_slicer", "hs_srlatch", "hs_demux",' \
	  '        "hs_clkbuf", "hs_clkctl", "hs_div2", "hs_bias"]' 'minutes = 150' >> $(HALF_CONFIG)
	signoff sim $(HALF_CONFIG) lane_half --corner typical

logic: all
	signoff sim $(CONFIG) logic --corner typical

# the logic through OpenROAD-flow-scripts, run as its bench; outputs under build/signoff/
flow:
	signoff sim $(CONFIG) flow

# Crossed corners, run by hand and never by CI; the results are in doc/notes/corners.md.
CROSSED := benches/crossed.toml
CROSSED_CORNERS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSED_BENCHES := frontend slicer clocks demux
# the lane's pulse response where the front end has the least bias
CROSSED_PULSE_CORNERS := slow_cold

crossed: all
	mkdir -p build/crossed
	status=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim $(CROSSED) $$bench --corner $$corner > build/crossed/$$bench.$$corner.log 2>&1 || status=1; \
	done; done; \
	for corner in $(CROSSED_PULSE_CORNERS); do \
	  signoff sim $(CROSSED) model --corner $$corner > build/crossed/model.$$corner.log 2>&1 || status=1; \
	done; exit $$status

# Bench mismatch at the slow and fast corners, run by hand and never by CI; the results are in
# doc/notes/mismatch.md. Its rows hold at typical, where CI runs the twelve samples. At slow and fast
# the error after trim is judged against that corner's own nominal step, and signoff also reports
# the rows that hold typical alone (the reference step among them) as missed there.
MISMATCH_CORNERS := slow fast

mismatch-corners: extract
	mkdir -p build/mismatch_corners
	status=0; for corner in $(MISMATCH_CORNERS); do \
	  signoff sim $(CONFIG) mismatch --corner $$corner --samples 12 -j 2 --out build/mismatch_corners/$$corner \
	    > build/mismatch_corners/$$corner.log 2>&1 || status=1; \
	done; exit $$status

signoff: all
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

clean:
	rm -rf build
