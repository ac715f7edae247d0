SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CONFIG := signoff/falrake.toml
STRESS_CONFIG := signoff/falrake_stress.toml
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CORNERS := tt ss ff

.PHONY: all bench_cpu cells spice channel lane test clean python plots rtl crossed mismatch200 wire_table flow layout_plot \
        stress_blocks plots_stress

all: cells spice channel

# SCHEMATICS TO SPICE
cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/sym/*.sym)
	@mkdir -p build/cells build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory' \
	    -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

# STANDALONE NGSPICE SET-UP
spice: build/spice/.spiceinit $(foreach c,$(CORNERS),build/spice/$(c).spice)

build/spice/.spiceinit:
	@mkdir -p build/spice
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $@

build/spice/tt.spice: CORNER_LINES = TT 25 0.7 1.0
build/spice/ss.spice: CORNER_LINES = SS 100 0.665 1.15
build/spice/ff.spice: CORNER_LINES = FF 0 0.735 0.85
build/spice/%.spice:
	@mkdir -p build/spice
	set -- $(CORNER_LINES); printf '* %s\n.include $(PDK_ROOT)/asap7/models/ngspice/7nm_%s.pm\n.temp %s\n.param vdd=%s\n.param rscale=%s\n.param cscale=%s\n.param wire=1\n' $* $$1 $$2 $$3 $$4 $$4 > $@

clean:
	rm -rf build

# PYTHON PACKAGES
# pip runs only when an import fails, so an installed machine makes no network access.
PACKAGES := scikit-rf numpy scipy matplotlib pytest cocotb
python:
	$(PYTHON) -c 'import skrf, numpy, scipy, matplotlib, pytest, cocotb' 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# CHANNEL
channel: build/channel/channel.sp

build/channel/channel.sp build/channel/channel.json &: model/channel.py | python
	@mkdir -p build/channel
	$(PYTHON) model/channel.py --out build/channel

doc/channel_loss.png: model/channel.py
	$(PYTHON) model/channel.py --plot $@

# PLOTS FROM THE LAST SIGN-OFF RUN
RUN := build/signoff/falrake/spec
plots: | python
	$(PYTHON) bench/plot_eye.py $(RUN)/lane/ss doc/eye_ss.png
	$(PYTHON) model/plots.py $(RUN)/blocks/ss/model_summary.json --bathtub doc/bathtub_ss.png --scan doc/margin_scan_ss.png \
	    --timing doc/timing_bathtub_ss.png
	$(PYTHON) tb/plot_training.py $(RUN)/blocks/tt/train/result.json doc/training_trace.png

# The stress mode's eye at ss and its training trace with tap 2 at tt, from the last stress sign-off run
STRESS_RUN ?= build/signoff/falrake_stress/spec
plots_stress: | python
	$(PYTHON) bench/plot_eye.py $(STRESS_RUN)/lane/ss doc/stress_eye_ss.png
	$(PYTHON) tb/plot_training.py $(STRESS_RUN)/blocks/tt/train/result.json doc/stress_training_trace.png

# MARGINS AT ONE AND TWO TIMES THE WIRE LOADS, FROM THE LAST SIGN-OFF RUN
wire_table: | python
	$(PYTHON) bench/wire_table.py $(RUN)

# LOGIC
# Yosys must read the RTL with no multiple driver, loop or latch, and the synthesised logic must keep within 600
# registers, 100 of them with an asynchronous reset.
rtl:
	$(PYTHON) tb/synth_registers.py --folder build/rtl

# LOGIC LAYOUT, OUTSIDE CI
# The stock OpenROAD flow of the logic into build/flow, and a picture of a routed run.
PYTHON_EXE ?= /opt/eda/bin/python
FLOW_RUN ?= build/flow
flow: | python
	@mkdir -p build
	$(PYTHON) flow/run.py build/flow | tee build/flow.log

layout_plot:
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_RUN) doc/logic_layout.png

# MODEL AGAINST A MONTE CARLO ON THE CLOCKED PULSE OF THE LAST SIGN-OFF RUN, OUTSIDE CI
jitter_check: | python
	$(PYTHON) bench/jitter_check.py $(RUN)/blocks/tt --bits 4000000 | tee build/jitter_check_tt.txt

# CROSSED CORNERS AND THE LONG MISMATCH RUN, OUTSIDE CI
crossed: all python
	$(PYTHON) bench/crossed.py

mismatch200: all python
	@mkdir -p build/mismatch200
	$(PYTHON) bench/mismatch.py --samples 200 --before --header build/spice/tt.spice --netlist build/cells/*.spice \
	    --folder build/mismatch200 | tee build/mismatch200/result.txt

# BLOCKS BENCH ON THE 24 dB TRACE, OUTSIDE CI
# The blocks bench at tt and ss, each in its own folder with the trace sized for 24 dB at 8 GHz and the CTLE at
# STRESS_BOOST (0, the specification's setting, by default; the stress configuration runs 3); the margins at 1e-12
# with and without tap 2 and the trained codes are gathered in build/stress_blocks/result.txt.
STRESS_LOSS_DB := 24
STRESS_BOOST ?= 0
stress_blocks: all python
	@rm -rf build/stress_blocks && mkdir -p build/stress_blocks
	cat build/cells/*.spice > build/stress_blocks/cells.spice
	for place in "tt 0.7 1.0" "ss 0.665 1.15"; do \
	    set -- $$place; \
	    HOME=$(CURDIR)/build/spice SIGNOFF_CORNER=$$1 SIGNOFF_VDD=$$2 SIGNOFF_CSCALE=$$3 SIGNOFF_WIRE=1 \
	    SIGNOFF_LOSS_DB=$(STRESS_LOSS_DB) SIGNOFF_HEADER=$(CURDIR)/build/spice/$$1.spice \
	    SIGNOFF_NETLIST=$(CURDIR)/build/stress_blocks/cells.spice SIGNOFF_DIR=$(CURDIR)/build/stress_blocks/$$1 \
	    $(PYTHON) bench/corner.py blocks --boost $(STRESS_BOOST) > build/stress_blocks/$$1.txt 2>&1 & \
	done; wait
	for corner in tt ss; do \
	    echo "$$corner:"; grep -E '^(pulse_(pre1|h[0-2])_mv|margin_1e12(_no_tap2)?_mv|log10_ber_pre_fec|tap[12]_(code|optimum_code|error_lsb)|tap2_step_mv|train_failed|code_[a-z]+) =' \
	        build/stress_blocks/$$corner.txt || { tail -5 build/stress_blocks/$$corner.txt; exit 1; }; \
	done | tee build/stress_blocks/result.txt

# TESTS AND SIGN-OFF
# Both configurations run side by side: the specification's waits at its end on the flow and its layout fault, and the
# stress mode's benches take the cores that leaves. Each keeps its own log and report; both verdicts and the
# pending list are printed, and the target fails if either run does.
test: all python rtl
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) > build/signoff.log 2>&1 & spec=$$!; \
	signoff run $(STRESS_CONFIG) > build/signoff_stress.log 2>&1 & stress=$$!; \
	status=0; wait $$spec || status=1; wait $$stress || status=1; echo $$status > build/signoff.status
	@echo "SPECIFICATION ($(CONFIG))"; cat build/signoff.log
	@echo "STRESS MODE ($(STRESS_CONFIG))"; cat build/signoff_stress.log
	@$(MAKE) --no-print-directory bench_cpu || echo "no CPU figures: the sign-off runs left no run folder"
	@echo "VERDICTS"; tail -n 1 build/signoff.log; tail -n 1 build/signoff_stress.log
	@echo "PENDING (signoff/pending)"; cat signoff/pending
	@exit $$(cat build/signoff.status)

# The CPU seconds that each bench run of the last sign-off runs printed, faults included, by run folder
bench_cpu:
	@echo "CPU SECONDS OF EACH BENCH RUN"
	@find build/signoff -name command.log | sort | while read -r log; do \
	    line=$$(grep -hE '^cpu_(blocks|lane|mismatch|logic|reset|flow)_s = ' "$$log" | tail -n 1 || true); \
	    echo "$${log#build/signoff/}: $${line:-no CPU figure printed}"; \
	done

# The lane bench at tt, ending with its rows as a table (signoff leaves it in spec/table.md)
lane: all python
	signoff sim $(CONFIG) lane --corner tt
	@echo "RESULTS (spec/table.md)"
	@cat spec/table.md
