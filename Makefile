CONFIG := signoff/kutvane.toml
CORE_CONFIG := signoff/kutvane_core.toml
BIAS_CONFIG := signoff/kutvane_bias.toml
MACRO_CONFIG := signoff/kutvane_macro.toml
PYTHON ?= python3

.PHONY: sim test model sweep offset300 signoff check clean gds layout-png osdi note plots

# whole buffer at typical: offset bench, out - ref at 0.6 V, on the cells extracted from their GDS
sim: cells
	signoff sim $(CONFIG) offset --corner tt

test:
	$(PYTHON) -m pytest -q tests

model:
	$(PYTHON) design/smallsignal.py

sweep:
	$(PYTHON) design/smallsignal.py --sweep

# 300 fixed-seed mismatch samples of the offset at typical on the extracted core, outside CI
offset300: gds
	signoff sim $(CONFIG) offset --corner tt --samples 300

signoff: gds osdi
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)
	signoff run $(BIAS_CONFIG)
	signoff run $(MACRO_CONFIG)

check: test model signoff

clean:
	rm -rf build

# LAYOUT
# The core and the bias generator are drawn by their own scripts; layout/kutvane.py places them side by side as the
# top cell kutvane, joins them and writes the macro's LEF abstract from its GDS.
PYTHON_EXE ?= /opt/eda/bin/python3
CORE_GDS := build/gds/kutvane_core.gds
BIAS_GDS := build/gds/kutvane_bias.gds
MACRO_GDS := build/gds/kutvane.gds
MACRO_LEF := build/lef/kutvane.lef

.PHONY: macro cells

gds: $(CORE_GDS) $(BIAS_GDS) $(MACRO_GDS) $(MACRO_LEF)

# the two drawn leaves alone, which the models, core and bias configurations simulate
cells: $(CORE_GDS) $(BIAS_GDS)

macro: $(MACRO_GDS) $(MACRO_LEF)

$(CORE_GDS): layout/kutvane_core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/kutvane_core.py $@

# the bias's script draws with the core script's helpers
$(BIAS_GDS): layout/kutvane_bias.py layout/kutvane_core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/kutvane_bias.py $@

$(MACRO_GDS): layout/kutvane.py layout/kutvane_core.py $(CORE_GDS) $(BIAS_GDS)
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/kutvane.py $(CORE_GDS) $(BIAS_GDS) $@

$(MACRO_LEF): layout/kutvane.py $(MACRO_GDS)
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/kutvane.py --lef $(MACRO_GDS) $@

layout-png: doc/kutvane_layout.png

doc/kutvane_layout.png: $(MACRO_GDS) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $(MACRO_GDS) $@

# VERILOG-A MODEL
OSDI := build/osdi/kutvane.osdi

osdi: $(OSDI)

$(OSDI): model/kutvane.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# DESIGN NOTE
# the note at the five corners, and its tables in doc/design_note.rst; the note rows of both drive
# settings are in one configuration, so one run holds both
note: gds
	signoff sim $(CONFIG) note --out build/signoff/note
	$(PYTHON) design/note_table.py build/signoff/note --rst doc/design_note.rst

# DATASHEET PLOTS
# signoff sim empties its --out folder first, so each plot keeps its own run under build/plots.
# The open loops come from the core's configuration, which runs the same ac deck on the same extracted
# core with only the base rows: from the models configuration, --at rwire=100 would also run the
# high-drive rows through 100 Ohm, which that setting does not allow, and the run would exit non-zero.
PLOTS := build/plots
BODE_RUN = signoff sim $(CORE_CONFIG) ac --corner tt,ff_hot --at rwire=100
BODE_HIGH_RUN = signoff sim $(CORE_CONFIG) ac --corner tt,ff_hot --at high_drive=1 --at cload=2n --at rwire=25
NOISE_RUN = signoff sim $(CONFIG) noise --corner tt,ss_hot
STEP_RUN = signoff sim $(CONFIG) ring --corner tt --at high_drive=0 --at cload=100p,500p --at rwire=100
PSRR_RUN = signoff sim $(CONFIG) psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
KICK_RUN = signoff sim $(CONFIG) model --corner tt,ss_hot
SLEEP_RUN = signoff sim $(CONFIG) sleep --corner tt,ff_hot --at high_drive=0 --at cload=100p --at rwire=100 --at edge=1e-8
PLOT_INPUTS := $(CORE_GDS) $(wildcard spice/*.spice) benches/measure.py doc/plots.py

# The plots need matplotlib, which nothing else here imports: the target installs it once, with pip.
MATPLOTLIB := $(PLOTS)/matplotlib.ok
$(MATPLOTLIB):
	mkdir -p $(PLOTS)
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	touch $@

plots: doc/bode.png doc/bode_high_drive.png doc/noise.png doc/step.png doc/psrr.png doc/kick.png doc/output_noise.png doc/sleep.png

doc/bode.png: $(PLOT_INPUTS) benches/ac.sp | $(MATPLOTLIB)
	$(BODE_RUN) --out $(PLOTS)/bode
	$(PYTHON) doc/plots.py bode $(PLOTS)/bode $@ --run "$(BODE_RUN)"

doc/bode_high_drive.png: $(PLOT_INPUTS) benches/ac.sp | $(MATPLOTLIB)
	$(BODE_HIGH_RUN) --out $(PLOTS)/bode_high_drive
	$(PYTHON) doc/plots.py bode $(PLOTS)/bode_high_drive $@ --run "$(BODE_HIGH_RUN)"

doc/noise.png: $(PLOT_INPUTS) benches/noise.sp | $(MATPLOTLIB)
	$(NOISE_RUN) --out $(PLOTS)/noise
	$(PYTHON) doc/plots.py noise $(PLOTS)/noise $@ --run "$(NOISE_RUN)"

doc/step.png: $(PLOT_INPUTS) benches/ring.sp | $(MATPLOTLIB)
	$(STEP_RUN) --out $(PLOTS)/step
	$(PYTHON) doc/plots.py step $(PLOTS)/step $@ --run "$(STEP_RUN)"

doc/psrr.png: $(PLOT_INPUTS) benches/psrr.sp | $(MATPLOTLIB)
	$(PSRR_RUN) --out $(PLOTS)/psrr
	$(PYTHON) doc/plots.py psrr $(PLOTS)/psrr $@ --run "$(PSRR_RUN)"

doc/kick.png: $(PLOT_INPUTS) $(OSDI) benches/model.py model/fit.py | $(MATPLOTLIB)
	$(KICK_RUN) --out $(PLOTS)/kick
	$(PYTHON) doc/plots.py kick $(PLOTS)/kick $@ --run "$(KICK_RUN)"

# The run exits 1 because power_down_current_tt, a row at typical only, is read at ff_hot too; the
# plot then checks that every run wrote its table.
doc/sleep.png: $(PLOT_INPUTS) benches/sleep.sp | $(MATPLOTLIB)
	-$(SLEEP_RUN) --out $(PLOTS)/sleep
	$(PYTHON) doc/plots.py sleep $(PLOTS)/sleep $@ --run "$(SLEEP_RUN)"

# the model bench's run of doc/kick.png also holds both output noise spectra
doc/output_noise.png: doc/kick.png
	$(PYTHON) doc/plots.py output_noise $(PLOTS)/kick $@ --run "$(KICK_RUN)"
