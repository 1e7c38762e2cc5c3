IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD := build/rtl
RTL_BENCHES := tb_hs_detector tb_hs_gearbox tb_hs_prbs
RTL_LOGS := $(RTL_BENCHES:%=$(RTL_BUILD)/%.log)

rtl: $(RTL_LOGS) $(RTL_BUILD)/hs_playback.vvp $(RTL_BUILD)/synth.log

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/%.vvp: tb/%.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $< $(RTL_SOURCES)

# keep the log only when the bench passes, so a failure reruns next time
$(RTL_LOGS): $(RTL_BUILD)/%.log: $(RTL_BUILD)/%.vvp
	$(VVP) -n $< > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@
	tail -n 2 $@ | head -n 1

$(RTL_BUILD)/synth.log: $(RTL_SOURCES) | $(RTL_BUILD)
	$(YOSYS) -q -l $@.part -p 'read_slang $(RTL_SOURCES); synth -top hs_datapath; check -assert; stat' > /dev/null
	mv $@.part $@
	grep -E '^ +[0-9]+ cells$$' $@ | tail -n 1
