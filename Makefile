CONFIG := signoff/echolp.toml
FD_CONFIG := signoff/echolp_fd.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

.PHONY: options options-behavioural all top budget step step-fd test pytest signoff pending blocks crossings release-mc-fd counter-options counter-options-step counter-mc yield plots input-cm clean

all: top

# PYTHON PACKAGES
# A stamp in build/ records that requirements.txt was installed into $(PYTHON), so a fresh clone
# gets numpy and scipy before the first model or post script runs.
PACKAGES := build/python-packages.stamp

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

top: cells/echolp.spice cells/echolp_fd.spice

cells/echolp.spice: cells/make_top.py model/budget.py model/equations.py | $(PACKAGES)
	$(PYTHON) cells/make_top.py $@

cells/echolp_fd.spice: cells/make_top.py model/budget.py model/equations.py | $(PACKAGES)
	$(PYTHON) cells/make_top.py --differential $@

# The settling section reads ota_block and settle at every sign-off corner from a run of its own.
budget: top layout $(PACKAGES)
	$(SIM) ota_block settle --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/budget -j 4
	signoff sim $(FD_CONFIG) ota_fd_block settle --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/budget-fd -j 4
	$(PYTHON) model/budget.py doc/budget.md build/budget build/budget-fd

step: top layout $(PACKAGES)
	$(SIM) step --corner $(CORNER) --out build/step -j 1

step-fd: top layout $(PACKAGES)
	signoff sim $(FD_CONFIG) step --corner $(CORNER) --samples 0 --out build/step-fd -j 1

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: top layout
	signoff run signoff/ota.toml
	signoff run signoff/ota_fd.toml
	signoff run $(CONFIG)
	signoff run $(FD_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The drawn OTAs are built first, because the filter configurations simulate their extractions. The four
# configurations run side by side and their reports are printed one after another: echolp_fd, the longest,
# with six runs at a time, echolp with five and each OTA with one, thirteen runs on eight cores, so that the
# cores the OTAs free and the cores one filter frees at its end are taken by the other. With every
# configuration on all cores the 6 ms sines waited for a core and passed ngspice's 30-minute limit; they
# now have 45 minutes each (minutes = 45 in both configurations).
test: top $(PACKAGES)
	$(MAKE) rules
	$(PYTHON) -m pytest -q tests
	mkdir -p build
	signoff run -j 1 signoff/ota.toml > build/ota-signoff.log 2>&1 & ota_job=$$!; \
	  signoff run -j 1 signoff/ota_fd.toml > build/ota_fd-signoff.log 2>&1 & ota_fd_job=$$!; \
	  signoff run -j 6 $(FD_CONFIG) > build/echolp_fd-signoff.log 2>&1 & fd_job=$$!; \
	  signoff run -j 5 $(CONFIG); filter=$$?; wait $$fd_job; fd=$$?; wait $$ota_fd_job; ota_fd=$$?; \
	  wait $$ota_job; ota=$$?; \
	  echo "signoff run $(FD_CONFIG):"; cat build/echolp_fd-signoff.log; \
	  echo "signoff run signoff/ota.toml:"; cat build/ota-signoff.log; \
	  echo "signoff run signoff/ota_fd.toml:"; cat build/ota_fd-signoff.log; \
	  echo "signoff/pending:"; cat signoff/pending; \
	  test $$ota -eq 0 && test $$ota_fd -eq 0 && test $$filter -eq 0 && test $$fd -eq 0

# BLOCK BENCHES
BLOCKS := ota_block clkgen_block tgate_block bias_block

blocks: layout
	for bench in $(BLOCKS); do for corner in tt ss_cold ss_hot ff_hot; do \
	  $(SIM) $$bench --corner $$corner --out build/blocks/$$bench-$$corner -j 1 || exit 1; done; done

# CROSSINGS
# Outside CI: the shortest benches of both products at the corners of crossings/corners.toml. A row missed
# there is recorded rather than stopping make, and record.py fails on a run that printed nothing.
CROSS_CORNERS := ff_1v08_hot,ff_1v32_cold,ss_1v32_cold,ss_bcs_cold,ff_wcs_hot

crossings: top layout $(PACKAGES)
	signoff sim crossings/echolp-crossings.toml $(BLOCKS) ota settle --corner $(CROSS_CORNERS) --samples 0 \
	  --out build/crossings -j 4 > build/crossings.log 2>&1 & \
	signoff sim crossings/echolp_fd-crossings.toml ota_fd_block ota settle release --corner $(CROSS_CORNERS) \
	  --samples 0 --out build/crossings-fd -j 4 > build/crossings-fd.log 2>&1; wait; \
	cat build/crossings.log build/crossings-fd.log
	$(PYTHON) crossings/record.py build/crossings build/crossings-fd doc/crossings.md

# SETTLING MISMATCH AT SS_HOT AND TT
# Outside CI: settle_mc is judged at ss_cold, and these runs repeat its 30 samples of both products where the
# OTAs are slowest (make settle-mc-hot) and at tt (make settle-mc-tt).
SETTLE_MC_hot := ss_hot
SETTLE_MC_tt := tt

settle-mc-%: top layout $(PACKAGES)
	test -n "$(SETTLE_MC_$*)"
	$(SIM) settle --corner $(SETTLE_MC_$*) --samples 30 --out build/settle-mc-$* -j 4
	signoff sim $(FD_CONFIG) settle --corner $(SETTLE_MC_$*) --samples 30 --out build/settle-mc-$*-fd -j 4

# RELEASE OF ECHOLP_FD IN MISMATCH FROM VDD
# Outside CI: the release bench in ten mismatch samples at ss_cold with both control nodes started at vdd;
# the offset bench gives the same samples from vss in CI.
release-mc-fd: top layout $(PACKAGES)
	signoff sim $(FD_CONFIG) release --corner ss_cold --samples 10 --at cmstart=1 --out build/release-mc-fd -j 4

# RESET COUNTER UNDER OTHER SIMULATOR OPTIONS
# Outside CI: clkgen_block at the four corners (counter-options), and one step of each product at tt and
# ss_cold (counter-options-step, after it), with each of the options that once broke the counter, one at a
# time in place of the configuration's. The copies of the configurations differ from them only in the
# options line and live in build/tolerance.
COUNTER_OPTIONS ?= trap reltol chgtol trap_chgtol
OPTIONS_trap := method=trap reltol=1e-4 chgtol=1e-16 gmin=1e-15
OPTIONS_reltol := method=gear reltol=1e-3 chgtol=1e-16 gmin=1e-15
OPTIONS_chgtol := method=gear reltol=1e-4 gmin=1e-15
OPTIONS_trap_chgtol := method=trap reltol=1e-4 gmin=1e-15

counter-options: top $(PACKAGES)
	mkdir -p build/tolerance
	status=0; for opt in $(COUNTER_OPTIONS); do \
	  case $$opt in trap) o="$(OPTIONS_trap)";; reltol) o="$(OPTIONS_reltol)";; chgtol) o="$(OPTIONS_chgtol)";; \
	    trap_chgtol) o="$(OPTIONS_trap_chgtol)";; *) exit 1;; esac; \
	  for cfg in echolp echolp_fd; do \
	    sed 's/^options = ".*"$$/options = "'"$$o"'"/' signoff/$$cfg.toml > build/tolerance/$$cfg-$$opt.toml; \
	    grep -q "^options = \"$$o\"$$" build/tolerance/$$cfg-$$opt.toml || exit 1; \
	  done; \
	  signoff sim build/tolerance/echolp-$$opt.toml clkgen_block --corner tt,ss_cold,ss_hot,ff_hot --schematic \
	    --out build/tolerance/clkgen-$$opt -j 4 || status=1; \
	done; exit $$status

counter-options-step: top layout $(PACKAGES)
	status=0; for opt in $(COUNTER_OPTIONS); do \
	  test -s build/tolerance/echolp-$$opt.toml || exit 1; \
	  signoff sim build/tolerance/echolp-$$opt.toml step --corner tt,ss_cold --samples 0 \
	    --out build/tolerance/step-$$opt -j 2 & \
	  signoff sim build/tolerance/echolp_fd-$$opt.toml step --corner tt,ss_cold --samples 0 \
	    --out build/tolerance/step-fd-$$opt -j 2 || status=1; \
	  wait $$! || status=1; \
	done; exit $$status

# SIMULATOR OPTIONS
# Outside CI: every filter bench of a product (PRODUCT=echolp or echolp_fd) at the four corners, and the
# mismatch benches in two samples at ss_cold, under each option set in place of the configuration's. The
# copies differ from the configuration in the options line and read a copy of the drawn cells' layouts and
# extractions, so that make layout can run meanwhile. doc/ci_time.md records the comparison.
PRODUCT ?= echolp
OPTION_SETS ?= reference trap chgtol together reltol
OPTIONS_reference := method=gear reltol=1e-4 chgtol=1e-16 gmin=1e-15
OPTIONS_together := method=trap reltol=1e-3 gmin=1e-15
FILTER_BENCHES_echolp := step sine offset idd ota settle model
FILTER_BENCHES_echolp_fd := step sine offset idd ota settle release
OPTIONS_DIR := build/options
OPTIONS_JOBS ?= 5

options: top layout $(PACKAGES)
	mkdir -p $(OPTIONS_DIR)/layout-$(PRODUCT) && cp build/layout/*.mag build/layout/*_merged.spice $(OPTIONS_DIR)/layout-$(PRODUCT)/
	status=0; for opt in $(OPTION_SETS); do \
	  case $$opt in reference) o="$(OPTIONS_reference)";; trap) o="$(OPTIONS_trap)";; \
	    reltol) o="$(OPTIONS_reltol)";; chgtol) o="$(OPTIONS_chgtol)";; together) o="$(OPTIONS_together)";; \
	    trap_chgtol) o="$(OPTIONS_trap_chgtol)";; *) exit 1;; esac; \
	  config=$(OPTIONS_DIR)/$(PRODUCT)-$$opt.toml; \
	  sed -e 's/^options = ".*"$$/options = "'"$$o"'"/' -e 's|"build/layout/|"$(OPTIONS_DIR)/layout-$(PRODUCT)/|' \
	    signoff/$(PRODUCT).toml > $$config; \
	  grep -q "^options = \"$$o\"$$" $$config || exit 1; \
	  signoff sim $$config offset ota settle --corner ss_cold --samples 2 \
	    --out $(OPTIONS_DIR)/$(PRODUCT)-$$opt-mc -j 2 > $(OPTIONS_DIR)/$(PRODUCT)-$$opt-mc.log 2>&1 & mc=$$!; \
	  signoff sim $$config $(FILTER_BENCHES_$(PRODUCT)) --corner tt,ss_cold,ss_hot,ff_hot --samples 0 \
	    --out $(OPTIONS_DIR)/$(PRODUCT)-$$opt -j $(OPTIONS_JOBS) > $(OPTIONS_DIR)/$(PRODUCT)-$$opt.log 2>&1 || status=1; \
	  wait $$mc || status=1; \
	done; exit $$status

# The step with a behavioural input source at fs, 1.08 V, 0 C under each option set, after make options.
options-behavioural: top layout $(PACKAGES)
	status=0; for opt in $(OPTION_SETS); do \
	  test -s $(OPTIONS_DIR)/echolp-$$opt.toml || exit 1; \
	  signoff sim benches/options/behavioural.toml -D set=$$opt behavioural_step --corner fs_cold \
	    --out $(OPTIONS_DIR)/behavioural-$$opt -j 1 || status=1; \
	done; exit $$status

# RESET COUNTER IN MISMATCH
# Outside CI: clkgen_block in 30 mismatch samples at ss_cold with the configuration's options.
counter-mc: top $(PACKAGES)
	$(SIM) clkgen_block --corner ss_cold --schematic --samples 30 --out build/counter-mc -j 3

# YIELD
# Outside CI: the model's blocks of both products at 30 MOS mismatch samples a corner, each then under capacitor
# draws in the model. The generator is given the sample count, so a run that left a sample out fails there.
# signoff sim empties its output folder and makes no nominal run beside the samples, so the nominal runs, which
# give the summing nodes' parasitic of each corner, have folders of their own.
YIELD_SAMPLES := 30
YIELD_JOBS := 3
YIELD_CORNERS := tt,ss_cold,ss_hot,ff_hot

yield: top layout $(PACKAGES)
	$(SIM) model_blocks --corner $(YIELD_CORNERS) --samples 0 --out build/yield-nominal -j $(YIELD_JOBS)
	$(SIM) model_blocks --corner $(YIELD_CORNERS) --samples $(YIELD_SAMPLES) --out build/yield -j $(YIELD_JOBS)
	signoff sim $(FD_CONFIG) model_blocks --corner $(YIELD_CORNERS) --samples 0 --out build/yield-fd-nominal \
	  -j $(YIELD_JOBS)
	signoff sim $(FD_CONFIG) model_blocks --corner $(YIELD_CORNERS) --samples $(YIELD_SAMPLES) \
	  --out build/yield-fd -j $(YIELD_JOBS)
	$(PYTHON) -m model.yield_estimate --samples $(YIELD_SAMPLES) build/yield build/yield-nominal build/yield-fd \
	  build/yield-fd-nominal doc/yield.md

# DATASHEET PLOTS
# Outside CI: the step, sine and model benches of both products at tt, and the release of echolp_fd, drawn into
# doc/, and the OTA layouts from their GDS.
plots: top layout $(PACKAGES)
	$(SIM) step sine model --corner tt --samples 0 --out build/plots -j 3
	$(PYTHON) -m model.plots build/plots doc
	signoff sim $(FD_CONFIG) step sine model release --corner tt --samples 0 --out build/plots-fd -j 4
	$(PYTHON) -m model.plots build/plots-fd doc --differential
	$(RULES_PYTHON) layout/render.py build/layout/ota.gds doc/ota_layout.png
	$(RULES_PYTHON) layout/render.py build/layout/ota_fd.gds doc/ota_fd_layout.png --cell ota_fd

# INPUT COMMON MODE OF ECHOLP_FD
# Outside CI: the differential step with the input common mode 0.3 V below and above vag, with x1's common mode.
input-cm: top layout $(PACKAGES)
	signoff sim $(FD_CONFIG) input_cm --corner $(CORNER) --samples 0 --at vicm=-0.3,0.3 --out build/input-cm-$(CORNER) -j 2

clean:
	rm -rf build

# LAYOUT
# Magic reads the script from the project's root. Its outputs are removed first, so a script that stops
# early fails here rather than leaving the previous layout behind. The extraction's devices take their
# schematic names, which the benches' probes use.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

DRAWN := ota ota_fd

layout:
	for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.mag build/layout/$$cell.gds build/layout/$${cell}_magic.spice build/layout/$${cell}_merged.spice; \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$cell.tcl < /dev/null || exit 1; \
	  test -s build/layout/$$cell.mag && test -s build/layout/$$cell.gds || exit 1; \
	  (cd build/layout && CELL=$$cell magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/extract.tcl < /dev/null) || exit 1; \
	  $(PYTHON) layout/name_devices.py cells/$$cell.spice build/layout/$${cell}_magic.spice \
	    build/layout/$${cell}_merged.spice || exit 1; \
	done

# LAYOUT RULES
RULES_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: rules

rules: layout
	for cell in $(DRAWN); do $(RULES_PYTHON) layout/rules.py build/layout/$$cell.gds --cell $$cell || exit 1; done

# DATASHEET FIGURES
# Outside CI: power-down current, wake-up, input sampling and supply step of both products at the four
# corners, each from one run of three transients, two ngspice processes at a time. The filter benches read
# the OTAs' extractions, so make layout must have run. The table goes to build/datasheet/figures.md.
DATASHEET_DIR := build/datasheet

.PHONY: datasheet-runs

datasheet-runs: top layout $(PACKAGES)
	signoff sim benches/datasheet/echolp.toml datasheet --corner tt,ss_cold,ss_hot,ff_hot --samples 0 \
	  --out $(DATASHEET_DIR)/echolp -j 2
	signoff sim benches/datasheet/echolp_fd.toml datasheet --corner tt,ss_cold,ss_hot,ff_hot --samples 0 \
	  --out $(DATASHEET_DIR)/echolp_fd -j 2
	$(PYTHON) benches/datasheet_post.py table $(DATASHEET_DIR) $(DATASHEET_DIR)/figures.md

# CLOCK STOP
# Outside CI: the clock of both products stopped once for 1 ms, high and low, at tt and ff_hot, from the
# clock_stop benches of the datasheet configurations. The table goes to build/datasheet/clock-stop/figures.md.
CLOCK_STOP_DIR := $(DATASHEET_DIR)/clock-stop

.PHONY: clock-stop-runs

clock-stop-runs: top layout $(PACKAGES)
	signoff sim benches/datasheet/echolp.toml clock_stop --corner tt,ff_hot --samples 0 --at stophigh=1,0 \
	  --out $(CLOCK_STOP_DIR)/echolp -j 2
	signoff sim benches/datasheet/echolp_fd.toml clock_stop --corner tt,ff_hot --samples 0 --at stophigh=1,0 \
	  --out $(CLOCK_STOP_DIR)/echolp_fd -j 2
	$(PYTHON) benches/datasheet_post.py stop-table $(CLOCK_STOP_DIR) $(CLOCK_STOP_DIR)/figures.md
