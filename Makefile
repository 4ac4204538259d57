# YELMA receive lane

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lane test pytest rebuilt signoff pending blocks crossed plots lane-top clean rtl-lint rtl-check rtl-reset rtl-timing model-params \
	layout layout-plot extract

$(VENV)/stamp: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# whole lane in transistors at one corner
lane: $(VENV)/stamp extract
	$(PYTHON) benches/lane.py --corner $(CORNER) --extracted

# what CI runs
test: pytest rebuilt signoff pending

pytest: $(VENV)/stamp
	$(PYTHON) -m pytest -q tests

# every configuration, whole; OPEN passes only because its failures are all on signoff/pending
signoff: $(VENV)/stamp layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		echo "== signoff run $$config"; \
		signoff run $$config 2>&1 | tee $$log || exit 1; \
		tail -n 1 $$log | grep -q -E '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# generated files made again beside the committed ones, for signoff's rebuilt check
rebuilt: $(VENV)/stamp
	$(PYTHON) circuits/lane_top.py build/rebuilt/lane_top.sp
	$(PYTHON) channel/build_channel.py build/rebuilt/channel.sp

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# block decks at one corner, one after another; these print the block figures of the README
BLOCK_DECKS := channel_sdd21 frontend_ac frontend_trim rx_powerup th_bandwidth th_transient th_decision adc_trim \
	thresholds adc_ladder demux_window demux_hold demux_reset pi_shaping pi_glitch clk_buffer bias

blocks: $(VENV)/stamp
	@for deck in $(BLOCK_DECKS); do \
		echo "== $$deck ($(CORNER))"; \
		$(PYTHON) -m yelma.run_deck benches/blocks/$$deck.sp --corner $(CORNER) \
			--rundir build/runs/blocks/$$deck-$(CORNER) | grep -E '^[a-z0-9_]+ = ' || exit 1; \
	done
	$(PYTHON) benches/blocks/pi_sweep.py --corner $(CORNER)

# every block's shortest deck at the crossed corners, outside CI; a failed deck is listed at the end
CROSSINGS := slow_cold fast_hot slow_mos_fast_passives fast_mos_slow_passives
CROSSED_DECKS := bias frontend_dc frontend_ac rx_powerup th_transient th_settling th_decision thresholds \
	adc_trim demux_window demux_reset pi_glitch pi_shaping clk_buffer

crossed: $(VENV)/stamp extract
	@failed=""; \
	for crossing in $(CROSSINGS); do \
		for deck in $(CROSSED_DECKS); do \
			echo "== $$deck ($$crossing)"; \
			$(PYTHON) -m yelma.crossed benches/blocks/$$deck.sp --crossing $$crossing --extracted \
				--rundir build/runs/crossed/$$deck-$$crossing | grep -E '^[a-z0-9_]+ = ' \
				|| failed="$$failed $$deck-$$crossing"; \
		done; \
		$(PYTHON) benches/blocks/pi_sweep.py --crossing $$crossing \
			--rundir build/runs/crossed/pi_sweep-$$crossing || failed="$$failed pi_sweep-$$crossing"; \
	done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }

# the model's parameter files, from the blocks bench outside signoff at three corners, with
# th_quad from its extraction as in sign-off
model-params: $(VENV)/stamp extract
	@mkdir -p build/runs/blocks
	@for corner in typical slow fast; do \
		$(PYTHON) benches/blocks.py --corner $$corner --rundir build/runs/blocks/$$corner \
			--refresh --extracted > build/runs/blocks/$$corner.log 2>&1 & \
	done; status=0; for job in 1 2 3; do wait -n || status=1; done; \
	for corner in typical slow fast; do echo "== $$corner"; cat build/runs/blocks/$$corner.log; done; exit $$status

# hold-node eye of the last lane run at CORNER
plots: $(VENV)/stamp
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) benches/plot_eye.py --corner $(CORNER)

lane-top: $(VENV)/stamp
	$(PYTHON) circuits/lane_top.py

# logic: Verilator lint, Yosys synthesis with no latch, Icarus reset test
RTL := $(sort $(wildcard rtl/*.sv))
LATCHES := t:$$_DLATCH* t:$$_DLATCHSR* t:$$_SR_* t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr

rtl-lint:
	verilator --lint-only -Wall --top-module rx_top $(RTL)

rtl-check: rtl-lint
	@mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p 'read_slang $(RTL); synth -top rx_top; check -assert; select -assert-none $(LATCHES); stat' > /dev/null
	@echo "rtl-check: rx_top synthesised with no latch and no error (build/rtl/yosys.log)"

rtl-reset: $(VENV)/stamp
	$(PYTHON) -m yelma.rtl_reset --rundir build/runs/rtl/reset

# register-to-register setup estimate at the slow library, before placement and without wires
SLOW_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib

rtl-timing:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/rtl/timing
	yosys -q -l build/rtl/timing/synth.log -p 'read_slang $(RTL); synth -top rx_top -flatten; dfflibmap -liberty $(SLOW_LIB); abc -liberty $(SLOW_LIB) -D 6250; opt_clean; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; write_verilog -noattr build/rtl/timing/rx_top.v; stat -liberty $(SLOW_LIB)' > /dev/null
	NETLIST=build/rtl/timing/rx_top.v openroad -no_splash -exit rtl/timing/estimate.tcl > build/rtl/timing/estimate.log
	@grep -E '^setup_slack_ns = ' build/rtl/timing/estimate.log

# logic bench: rx_top in Verilator, loops closed around the model at each corner's parameters
.PHONY: logic model-speed model-estimates
logic: $(VENV)/stamp
	$(PYTHON) benches/logic/run.py

# closed-loop symbols a CPU second over a fixed count of words
SPEED_WORDS ?= 20000
model-speed: $(VENV)/stamp
	$(PYTHON) benches/logic/run.py --speed $(SPEED_WORDS) --rundir build/runs/logic-speed

# first-estimate model parameters from the block decks' figures
model-estimates: $(VENV)/stamp
	$(PYTHON) model/make_params.py

# drawn track-and-hold, build/layout/th_quad.gds, from the kit's PCells; and its picture for the docs
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/th_quad.py

# th_quad's netlist with its drawn wiring, build/extracted/th_quad.spice, for runs with --extracted
extract: layout
	signoff extract signoff/th_quad.toml th_quad

layout-plot: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py

clean:
	rm -rf build
