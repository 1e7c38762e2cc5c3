PYTHON ?= python3
CONFIG := signoff/hogslice.toml

.PHONY: all channel rtl test lane model logic signoff clean

all: channel rtl

channel: benches/channel.spice

benches/channel.spice: model/channel.py
	$(PYTHON) model/channel.py

include rtl/Makefile.inc

test: channel
	$(PYTHON) -m pytest -q tests

lane: channel
	signoff sim $(CONFIG) lane --corner typical

model: channel
	signoff sim $(CONFIG) model --corner typical

logic: all
	signoff sim $(CONFIG) logic --corner typical

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
