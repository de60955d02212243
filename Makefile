CELLS := captwin_core captwin_divider captwin_switch captwin_amp captwin_bias captwin_startup captwin_ready captwin_buffer
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KIT_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all layout picture sim check test plots records ztc resistor-noise mirror switch-on buffer mismatch mismatch-blocks clean

all: $(NETLISTS) build/captwin.osdi

# xschem needs its folder in HOME, and many runs at once want the undo buffer in memory
build/%.spice: cells/%.sch | build
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	test -s $@

build:
	mkdir -p build

# BEHAVIOURAL MODEL
build/captwin.osdi: model/captwin.va | build
	openvaf $< -o $@

# CORE LAYOUT
layout: build/layout/captwin_core.gds

build/layout:
	mkdir -p build/layout

build/layout/captwin_core_map.tcl: layout/captwin_core.map scripts/placement.py | build/layout
	python3 scripts/placement.py $< --tcl $@

# Magic exits 0 even when the script stops at a Tcl error, so the GDS that the script writes last proves a full run.
# It crashes where HOME is unset, so HOME is passed on, empty if need be.
build/layout/captwin_core.gds: layout/captwin_core.tcl build/layout/captwin_core_map.tcl layout/resistor_layers.py
	rm -f build/layout/captwin_core_magic.gds $@
	HOME="$$HOME" magic -dnull -noconsole -rcfile $(MAGICRC) layout/captwin_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/captwin_core_magic.gds || { grep -v '^ ' build/layout/magic.log | tail -20; exit 1; }
	$(PYTHON_EXE) layout/resistor_layers.py build/layout/captwin_core_magic.gds $@

# picture for the layout note
picture: build/layout/captwin_core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/captwin_core.png

# WHOLE CIRCUIT AT TYPICAL
# Every whole-circuit bench simulates the drawn core, so its layout is built first.
sim: all layout
	signoff sim signoff/captwin.toml powerup --corner tt_3v3_27c

# PRODUCT SCRIPTS AND SIGN-OFF
PYTHON_PACKAGES := pytest==9.2.0 numpy==2.4.6

test:
	python3 -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	python3 -m pytest -q tests

check: all layout test
	@for config in $(RUNS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# TYPICAL CURVES AND THE DATASHEET TABLE
# Reads a finished signoff run of both configurations; PLOTS_RUN names that run in the captions.
MATPLOTLIB := matplotlib==3.11.2
PLOTS_FROM ?= build/signoff
PLOTS_RUN ?=

# A fresh clone has no run to read, so the default folder is filled by a sign-off run first.
ifeq ($(PLOTS_FROM),build/signoff)
plots: build/signoff/captwin/report.json build/signoff/captwin_core/report.json
endif

build/signoff/%/report.json: signoff/%.toml all layout
	signoff run $<

plots:
	python3 -m pip install --quiet --disable-pip-version-check $(MATPLOTLIB)
	python3 scripts/plots.py $(PLOTS_FROM) $(if $(PLOTS_RUN),--run "$(PLOTS_RUN)")

# MODEL RECORDS
# Trim codes and noise spectrum from the model card of a signoff run, written to doc/records/.
# Without a finished sign-off run the card comes from the model bench alone at tt. MODEL_RUN names
# the run that fitted a card from elsewhere.
CHECK_CARD := build/signoff/captwin/spec/model/tt_3v3_27c/captwin_model.lib
SIM_CARD := build/signoff/captwin.sim.model/spec/model/tt_3v3_27c/captwin_model.lib
MODEL_CARD ?= $(firstword $(wildcard $(CHECK_CARD)) $(SIM_CARD))

$(SIM_CARD): all layout
	signoff sim signoff/captwin.toml model --corner tt_3v3_27c
	test -s $@

records: build/captwin.osdi $(MODEL_CARD)
	python3 scripts/model_records.py $(MODEL_CARD) --osdi build/captwin.osdi --command "make records" $(if $(MODEL_RUN),--run "$(MODEL_RUN)")

# BLOCK RUNS AT TT, outside signoff
# $(1) is the bench, $(2) the figures its log must hold, and $(3) _mismatch for the
# kit's mismatch libraries.
define block_run
	mkdir -p build/$(1)
	cp $(KIT_SPICEINIT) build/$(1)/.spiceinit
	echo "set num_threads=1" >> build/$(1)/.spiceinit
	printf '%s\n' 'captwin block run $(1) at tt' '.lib cornerMOShv.lib mos_tt$(3)' '.lib cornerHBT.lib hbt_typ$(3)' \
		'.lib cornerRES.lib res_typ$(3)' '.lib cornerCAP.lib cap_typ$(3)' > build/$(1)/run.sp
	sed -e '1d' -e 's#build/\(captwin_[a-z]*\.spice\)#../\1#' benches/$(1).sp >> build/$(1)/run.sp
	cd build/$(1) && ngspice -b run.sp > run.log 2>&1
	@grep -E '^($(2)) = ' build/$(1)/run.log || { cat build/$(1)/run.log; exit 1; }
endef

# zero-TC base voltage of the core
ztc: build/captwin_core.spice
	$(call block_run,ztc,vb_27c_v|vb_box_ppm|ic_27c_ua)

# mirror current error between the halves over 30 mismatch samples, and the PG pole
mirror: build/captwin_amp.spice
	$(call block_run,mirror,mirror_lp_sigma_pct|mirror_lp_worst_pct|vref_lp_sigma_mv|mirror_ln_sigma_pct|pg_pole_lp_khz|pg_pole_ln_khz,_mismatch)

# ADC buffer alone: offset, supply current, loop at 20 pF and 200 pF, waking and kick residue
buffer: build/captwin_buffer.spice
	$(call block_run,buffer_block,offset_mv|offset_2u_mv|idd_ua|gain_1hz_db|pm_20_deg|pm_200_deg|wake_us|kick_20_mv|kick_200_mv)

# BLOCK RUNS AT THE CORNERS, outside signoff
# $(1) is the bench, $(2) the figures, then the corner's name, MOS, passive and HBT
# libraries, temperature and supply.
define corner_run
	mkdir -p build/$(1)/$(3)
	cp $(KIT_SPICEINIT) build/$(1)/$(3)/.spiceinit
	echo "set num_threads=1" >> build/$(1)/$(3)/.spiceinit
	printf '%s\n' 'captwin block run $(1) at $(3)' '.lib cornerMOShv.lib mos_$(4)' '.lib cornerHBT.lib hbt_$(6)' \
		'.lib cornerRES.lib res_$(5)' '.lib cornerCAP.lib cap_$(5)' '.temp $(7)' '.param vdd=$(8)' > build/$(1)/$(3)/run.sp
	sed -e '1d' -e 's#build/\(captwin_[a-z]*\.spice\)#../../\1#' benches/$(1).sp >> build/$(1)/$(3)/run.sp
	cd build/$(1)/$(3) && ngspice -b run.sp > run.log 2>&1
	@echo "$(3):"; grep -E '^($(2)) = ' build/$(1)/$(3)/run.log || { cat build/$(1)/$(3)/run.log; exit 1; }
endef

# on-resistance of the MODE switches in R1 and RE, share of the resistor they serve
switch-on: build/captwin_core.spice build/captwin_switch.spice
	$(call corner_run,switch_on,r1_kohm|mr1_ohm|mr1_pct|re_kohm|mre_ohm|mre_pct,tt_3v3_27c,tt,typ,typ,27,3.3)
	$(call corner_run,switch_on,r1_kohm|mr1_ohm|mr1_pct|re_kohm|mre_ohm|mre_pct,ss_3v0_0c,ss,wcs,wcs,0,3.0)
	$(call corner_run,switch_on,r1_kohm|mr1_ohm|mr1_pct|re_kohm|mre_ohm|mre_pct,ff_3v6_70c,ff,bcs,bcs,70,3.6)

# thermal noise of the poly resistors
resistor-noise:
	$(call block_run,resistor_noise,rppd_kohm|rppd_4ktr_nv|rppd_noise_nv|rhigh_kohm|rhigh_4ktr_nv|rhigh_noise_nv)

# LONGER SWEEPS
mismatch: all layout
	signoff sim signoff/captwin.toml trim --corner tt_3v3_27c --samples 300

# Mismatch of one block at a time through the trim at 27 C, over the 30 samples of a signoff
# trim run. MISMATCH_FROM names the --out folder of a finished run. By default one is made first.
# MISMATCH_OPTIONS=--reuse reads finished run folders again instead of simulating them.
MISMATCH_SIGNOFF := build/mismatch_blocks_signoff
MISMATCH_FROM ?= $(MISMATCH_SIGNOFF)
MISMATCH_OPTIONS ?=

mismatch-blocks: all layout
ifeq ($(MISMATCH_FROM),$(MISMATCH_SIGNOFF))
	signoff sim signoff/captwin.toml trim --corner tt_3v3_27c --samples 30 -j 3 --out $(MISMATCH_SIGNOFF)
endif
	python3 benches/mismatch_blocks.py $(MISMATCH_FROM) --out build/mismatch_blocks -j 3 $(MISMATCH_OPTIONS)

clean:
	rm -rf build
