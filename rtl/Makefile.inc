IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
VERILATOR ?= verilator

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD := build/rtl
RTL_BENCHES := tb_hs_detector tb_hs_gearbox tb_hs_prbs tb_hs_log2 tb_hs_place tb_hs_calibrate tb_hs_measure tb_hs_sequence
RTL_LOGS := $(RTL_BENCHES:%=$(RTL_BUILD)/%.log)
RTL_SYNTH := $(RTL_BUILD)/synth_hs_logic.log $(RTL_BUILD)/synth_hs_detector.log

rtl: $(RTL_BUILD)/lint.log $(RTL_LOGS) $(RTL_BUILD)/hs_playback.vvp $(RTL_SYNTH)

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/%.vvp: tb/%.sv tb/hs_report.svh tb/hs_prbs_source.svh $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tb -o $@ -s $* $< $(RTL_SOURCES)

# keep the log only when the bench passes, so a failure reruns next time
$(RTL_LOGS): $(RTL_BUILD)/%.log: $(RTL_BUILD)/%.vvp
	$(VVP) -n $< > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@
	grep -E '^[0-9]+ passed, [0-9]+ failed$$' $@

$(RTL_BUILD)/lint.log: $(RTL_SOURCES) | $(RTL_BUILD)
	$(VERILATOR) --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module hs_logic $(RTL_SOURCES) > $@.part 2>&1 || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@

# synthesis of the logic top and of the detector alone, with their cell counts
$(RTL_SYNTH): $(RTL_BUILD)/synth_%.log: $(RTL_SOURCES) | $(RTL_BUILD)
	$(YOSYS) -q -l $@.part -p 'read_slang --top $* $(RTL_SOURCES); synth -top $*; check -assert; stat' > /dev/null
	mv $@.part $@
	@echo "$* cells = $$(grep -E '^ +[0-9]+ cells$$' $@ | tail -n 1 | tr -d ' a-z')"
