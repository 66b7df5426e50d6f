PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CORNER ?= tt
VDD ?=
TEMP ?=
JOBS ?= 4
RUN := build/run
REVIEW := build/review
OSDI := build/model/agrin_tick.osdi
CTRL_PORTS := en clk nocur por_n trim coarse fine ready eni enib

point_args = --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))
# EXTRACTED=1 runs the whole-circuit targets on the extracted core
EXTRACTED ?=
VIEW_FLAG := $(if $(EXTRACTED),--extracted)
check_corner = $(PYTHON) -m meas.deck --check --corner $(1)
deck = $(PYTHON) -m meas.deck $(1) --corner $(2) $(3) $(VIEW_FLAG) --run $(4)

.PHONY: all rtl string typ point trim trim-check mc mc-trim mismatch test logic pytest signoff review \
	mirror-compliance mirror-headroom vsd lg-rcasc latch-delay ramp-start latch-powerup outbuf-edge comp-delay \
	en-fall push-terms both-inputs crossings vref-impedance \
	vtoi-dc startup-kick rstring-tc power-ramp vref-loss en-low duty-ends \
	por gds rules layout-plot budget layout model datasheet clean

all: rtl

# logic: the kit's stock OpenROAD flow, then the routed netlist as SPICE
FLOW := build/flow
FLOW_SOURCES := rtl/osc_ctrl.sv flow/run.py flow/config.mk flow/constraint.sdc flow/tracks.tcl \
	flow/fastroute.tcl flow/timing.tcl

$(FLOW)/osc_ctrl.v: $(FLOW_SOURCES)
	mkdir -p $(FLOW)
	$(PYTHON) flow/run.py $(FLOW) > $(FLOW)/figures.part
	mv $(FLOW)/figures.part $(FLOW)/figures.txt
	cat $(FLOW)/figures.txt

build/rtl/osc_ctrl.spice: $(FLOW)/osc_ctrl.v flow/spice_netlist.py
	mkdir -p build/rtl
	$(PYTHON) flow/spice_netlist.py $< $@ --ports "$(CTRL_PORTS)"

rtl: build/rtl/osc_ctrl.spice

# the trim string is generated; the committed copy must match its generator
string:
	$(PYTHON) ip/gen_rstring.py
	git diff --exit-code ip/rstring.spice

# whole oscillator
typ:
	$(call check_corner,tt)
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.whole $(VIEW_FLAG) osc --corner tt --run $(RUN)/typ

point:
	$(call check_corner,$(CORNER))
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.whole $(VIEW_FLAG) osc $(point_args) --run $(RUN)/point-$(CORNER)

trim:
	$(call check_corner,$(CORNER))
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.whole $(VIEW_FLAG) trim --corner $(CORNER) --run $(RUN)/trim-$(CORNER)

# the search's code against full runs of the codes around it
trim-check:
	$(call check_corner,$(CORNER))
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.whole $(VIEW_FLAG) trim-check --corner $(CORNER) --run $(RUN)/trim_check-$(CORNER)

mc:
	$(call check_corner,$(CORNER))
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.mc --corner $(CORNER) --jobs $(JOBS) $(VIEW_FLAG) --run $(RUN)/mc-$(CORNER)

# 16 seeds trimmed at 27 C and 1.2 V at ss_cold and ff_hot, with each seed's
# margin in codes to both ends of the string; fails under two codes
mc-trim:
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.mc --trim --jobs $(JOBS) $(VIEW_FLAG) --run $(RUN)/mc_trim

# each device's share of the untrimmed frequency's mismatch (schematic core),
# checked against whole-circuit seeds
SEEDS ?= 1 2 3 4
mismatch:
	$(call check_corner,$(CORNER))
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.mismatch $(point_args) --seeds $(SEEDS) --run $(RUN)/mismatch-$(CORNER)

# tests and sign-off, as CI runs them
test: rtl string gds rules pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl gds $(OSDI)
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(PYTHON) -m meas.repeats build/signoff || status=1; \
	echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

# own benches for the design review, recorded in doc/design_review.rst
review: mirror-compliance mirror-headroom vsd lg-rcasc latch-delay ramp-start latch-powerup en-low power-ramp vref-loss \
	duty-ends en-fall both-inputs vref-impedance

mirror-compliance:
	$(call deck,benches/blocks/mirror_compliance.sp,ss_cold,,$(REVIEW)/mirror_compliance-ss_cold)
	$(call deck,benches/blocks/mirror_compliance.sp,tt,--temp -40 --vdd 1.08,$(REVIEW)/mirror_compliance-tt_cold)

# whole circuit over whole periods, at code 28 and at the code that the trim
# search takes at each corner on the extracted core (10 at ss_cold, 31 at
# tt); vsd_margin_mv is
# signed against the plan's 0.40 V
mirror-headroom: rtl
	status=0; for point in "ss_cold 10" "ss_cold 28" "tt 31 --temp -40 --vdd 1.08"; do \
	  set -- $$point; corner=$$1; code=$$2; shift 2; run=$(REVIEW)/mirror_headroom-$$corner$${1:+_cold}-$$code; \
	  $(PYTHON) -m meas.deck benches/mirror_headroom.sp --corner $$corner --param code=$$code "$$@" --run $$run \
	    && $(PYTHON) -m meas.post headroom $$run || status=1; \
	done; exit $$status

# VSD against VDS(sat) of the mirror devices at each corner and both
# temperature ends, as the rows vsd_ratio and vsd_ratio_max take them
vsd:
	status=0; for corner in tt ss_cold ff_hot; do for temp in -40 125; do \
	  run=$(REVIEW)/vsd-$$corner-$$temp; echo "vsd at $$corner, $$temp C"; \
	  $(PYTHON) -m meas.deck benches/vsd.sp --corner $$corner --temp $$temp --run $$run \
	    && $(PYTHON) -m meas.vsd $$run || status=1; \
	done; done; exit $$status

# the cascode loops and the loop at PB at each corner; QUARTER=1 feeds them
# a quarter of the code-28 current
QUARTER ?=
lg-rcasc:
	status=0; for corner in tt ss_cold ff_hot; do \
	  echo "lg_rcasc at $$corner"; \
	  $(PYTHON) -m meas.loops --corner $$corner $(if $(QUARTER),--quarter) $(VIEW_FLAG) \
	    --run $(REVIEW)/lg_rcasc-$$corner$(if $(QUARTER),-quarter) || status=1; \
	done; exit $$status

# the bench powers one latch at 1.08 V and one at 1.32 V itself
latch-delay:
	$(call deck,benches/blocks/latch_delay.sp,ss_cold,--temp 125,$(REVIEW)/latch_delay-ss_hot)
	$(call deck,benches/blocks/latch_delay.sp,ff_hot,--temp -40,$(REVIEW)/latch_delay-ff_cold)

ramp-start:
	status=0; for vdd in 1.08 1.32; do \
	  $(call deck,benches/blocks/ramp_start.sp,ss_cold,--vdd $$vdd,$(REVIEW)/ramp_start-ss_cold-$$vdd) || status=1; \
	  $(call deck,benches/blocks/ramp_start.sp,ff_hot,--vdd $$vdd,$(REVIEW)/ramp_start-ff_hot-$$vdd) || status=1; \
	done; exit $$status

latch-powerup:
	$(call deck,benches/blocks/latch_powerup.sp,tt,,$(REVIEW)/latch_powerup-tt)
	$(call deck,benches/blocks/latch_powerup.sp,ss_cold,,$(REVIEW)/latch_powerup-ss_cold)
	$(call deck,benches/blocks/latch_powerup.sp,ff_hot,,$(REVIEW)/latch_powerup-ff_hot)

# each case is a target of its own, so that make -j runs several at once
EN_LOW_CORNERS := tt ff_hot ss_cold
EN_LOW_STATES := 000 001 010 011 100 101 110 111
en_low_run = $(REVIEW)/en_low-$(1)-$(2)
en_low_state = $(lastword $(subst -, ,$(1)))
en_low_bit = $(word $(1),$(subst 0,0 ,$(subst 1,1 ,$(call en_low_state,$(2)))))

en-low: $(foreach corner,$(EN_LOW_CORNERS),$(foreach state,$(EN_LOW_STATES),$(call en_low_run,$(corner),$(state))/figures.txt))
	$(PYTHON) -m meas.review en_low --limit-ua 1 $(foreach state,$(EN_LOW_STATES),$(call en_low_run,tt,$(state)))
	$(PYTHON) -m meas.review en_low $(foreach state,$(EN_LOW_STATES),$(call en_low_run,ff_hot,$(state)))
	$(PYTHON) -m meas.review en_low $(foreach state,$(EN_LOW_STATES),$(call en_low_run,ss_cold,$(state)))

# the state is Q, then comparator A's output, then comparator B's
$(REVIEW)/en_low-%/figures.txt: rtl
	rm -rf $(@D) && mkdir -p $(@D)
	$(PYTHON) -m meas.deck benches/review/en_low.sp $(VIEW_FLAG) --corner $(patsubst %-$(call en_low_state,$*),%,$*) \
	  --param qstart=$(call en_low_bit,1,$*) --param seta=$(call en_low_bit,2,$*) \
	  --param setb=$(call en_low_bit,3,$*) --run $(@D) > $@.part
	mv $@.part $@

# supply ramps of 10 us, 100 us and 1 ms and dips to 0.8 V with EN tied high,
# with each VREF case (meas.power_ramp); the slow ramps take the timing loop
# from the model fitted at the corner, and every run of the list must finish
# at its first try; WHOLE_ONLY=1 keeps the whole-circuit runs alone
RAMP_CORNERS ?= tt ss_cold ff_hot

power-ramp: rtl $(OSDI)
	$(PYTHON) -m meas.power_ramp $(VIEW_FLAG) $(if $(WHOLE_ONLY),--whole-only) --jobs 2 \
	  $(foreach corner,$(RAMP_CORNERS),--corner $(corner)) --run $(REVIEW)/power_ramp

# the latch must leave the state with both comparator outputs active
both-inputs: rtl
	status=0; for corner in tt ss_cold ff_hot; do \
	  $(call deck,benches/review/both_inputs.sp,$$corner,,$(REVIEW)/both_inputs-$$corner) \
	    && $(PYTHON) -m meas.post osc $(REVIEW)/both_inputs-$$corner || status=1; \
	done; exit $$status

vref-loss: rtl
	$(call deck,benches/review/vref_loss.sp,tt,,$(REVIEW)/vref_loss-tt)
	$(PYTHON) -m meas.post vref_loss $(REVIEW)/vref_loss-tt
	$(call deck,benches/review/vref_return.sp,tt,,$(REVIEW)/vref_return-tt)
	$(PYTHON) -m meas.post vref_return $(REVIEW)/vref_return-tt

# the period at code 28 against VREF's source resistance, each at tt and ss_cold
VREF_SOURCES := 1k 10k 50k
vref-impedance: $(foreach corner,tt ss_cold,$(foreach rsrc,$(VREF_SOURCES),$(REVIEW)/vref_impedance-$(corner)-$(rsrc)/figures.txt))
	$(PYTHON) -m meas.review vref_impedance $(foreach rsrc,10k 1k 50k,$(REVIEW)/vref_impedance-tt-$(rsrc))
	$(PYTHON) -m meas.review vref_impedance $(foreach rsrc,10k 1k 50k,$(REVIEW)/vref_impedance-ss_cold-$(rsrc))

$(REVIEW)/vref_impedance-%/figures.txt: rtl
	rm -rf $(@D) && mkdir -p $(@D)
	$(PYTHON) -m meas.whole $(VIEW_FLAG) osc --corner $(patsubst %-$(lastword $(subst -, ,$*)),%,$*) \
	  --param rsrc=$(lastword $(subst -, ,$*)) --run $(@D) > $@.part
	mv $@.part $@

# EN falling at ten phases of one period at tt (code 28, period near 64 ns)
en-fall: rtl
	status=0; for phase in 0 1 2 3 4 5 6 7 8 9; do \
	  $(call deck,benches/review/en_fall.sp,tt,--param tfall=$$(( 400 + 64 * phase / 10 ))n,$(REVIEW)/en_fall-$$phase) \
	    && $(PYTHON) -m meas.review en_fall $(REVIEW)/en_fall-$$phase || status=1; \
	done; exit $$status

duty-ends: rtl
	status=0; for corner in ss_cold ff_hot; do for code in 0 63; do \
	  $(PYTHON) -m meas.whole $(VIEW_FLAG) osc --corner $$corner --code $$code --run $(REVIEW)/duty-$$corner-$$code || status=1; \
	done; done; exit $$status

# each block's bench, the loop benches and the trimmed whole circuit at the
# crossings of the corners (slow and cold at both supply ends, fast and hot at
# 1.08 V, passives at bcs and wcs against typical transistors, slow
# transistors with bcs passives and fast ones with wcs passives, both at
# 125 C and 1.08 V)
CROSS := build/crossings
CROSS_BENCHES := vtoi_dc rstring_tc startup_kick mirror_compliance ramp_start comp_delay latch_delay \
	latch_powerup outbuf_edge por_enable lg_vtoi lg_rcasc osc
CROSSINGS := ss_cold ss_cold-1v32 ff_hot-1v08 tt-res_cap_bcs tt-res_cap_wcs ss-res_cap_bcs-125c-1v08 \
	ff-res_cap_wcs-125c-1v08
crossing_ss_cold := --corner ss_cold
crossing_ss_cold-1v32 := --corner ss_cold --vdd 1.32
crossing_ff_hot-1v08 := --corner ff_hot --vdd 1.08
crossing_tt-res_cap_bcs := --corner tt --passives bcs
crossing_tt-res_cap_wcs := --corner tt --passives wcs
crossing_ss-res_cap_bcs-125c-1v08 := --corner ss_cold --passives bcs --temp 125
crossing_ff-res_cap_wcs-125c-1v08 := --corner ff_hot --passives wcs --vdd 1.08
cross_bench = $(firstword $(subst -, ,$(1)))
cross_point = $(patsubst $(call cross_bench,$(1))-%,%,$(1))
cross_deck = $(firstword $(wildcard benches/blocks/$(1).sp benches/$(1).sp))

crossings: $(foreach bench,$(CROSS_BENCHES),$(foreach point,$(CROSSINGS),$(CROSS)/$(bench)-$(point)/figures.txt))
	@for bench in $(CROSS_BENCHES); do for point in $(CROSSINGS); do \
	  echo "$$bench at $$point:"; sed 's/^/  /' $(CROSS)/$$bench-$$point/figures.txt; \
	done; done

# the whole circuit runs at the code that the trim search takes at the
# crossing's own process and passives
$(CROSS)/%/figures.txt: rtl
	rm -rf $(@D) && mkdir -p $(@D)
	$(if $(filter osc,$(call cross_bench,$*)), \
	  $(PYTHON) -m meas.whole $(VIEW_FLAG) trimmed $(crossing_$(call cross_point,$*)) --run $(@D), \
	  $(if $(filter lg_rcasc,$(call cross_bench,$*)), \
	    $(PYTHON) -m meas.loops $(VIEW_FLAG) $(crossing_$(call cross_point,$*)) --run $(@D), \
	  $(if $(filter por_enable,$(call cross_bench,$*)), \
	    $(PYTHON) -m meas.block por_enable $(crossing_$(call cross_point,$*)) --run $(@D), \
	    $(PYTHON) -m meas.deck $(call cross_deck,$(call cross_bench,$*)) $(crossing_$(call cross_point,$*)) --run $(@D)))) \
	  > $@.part
	mv $@.part $@

# supply pushing terms of the timing loop at both corners and temperature ends
PUSH := build/push
push-terms:
	status=0; for corner in ss_cold ff_hot; do for temp in -40 125; do \
	  echo "latch and switch drivers, $$corner, $$temp C"; \
	  $(call deck,benches/blocks/latch_delay.sp,$$corner,--temp $$temp,$(PUSH)/latch_delay-$$corner-$$temp) || status=1; \
	  for vdd in 1.08 1.32; do \
	    echo "comparator, $$corner, $$temp C, $$vdd V"; \
	    $(call deck,benches/blocks/comp_delay.sp,$$corner,--temp $$temp --vdd $$vdd,$(PUSH)/comp_delay-$$corner-$$temp-$$vdd) || status=1; \
	    echo "ramp start, $$corner, $$temp C, $$vdd V"; \
	    $(call deck,benches/blocks/ramp_start.sp,$$corner,--temp $$temp --vdd $$vdd,$(PUSH)/ramp_start-$$corner-$$temp-$$vdd) || status=1; \
	  done; \
	done; done; exit $$status

# the start-up block with VREF present, then with VREF at 0 V, where it must
# kick once and leave the no-current flag raised
startup-kick:
	status=0; for corner in tt ss_cold ff_hot; do \
	  $(call deck,benches/blocks/startup_kick.sp,$$corner,,$(RUN)/startup-kick-$$corner) || status=1; \
	  $(call deck,benches/blocks/startup_novref.sp,$$corner,,$(RUN)/startup-novref-$$corner) > /dev/null \
	    && $(PYTHON) -m meas.post novref $(RUN)/startup-novref-$$corner || status=1; \
	done; exit $$status

# block benches
comp-delay outbuf-edge vtoi-dc rstring-tc:
	for corner in tt ss_cold ff_hot; do \
	  $(call deck,benches/blocks/$(subst -,_,$@).sp,$$corner,,$(RUN)/$@-$$corner) || exit 1; \
	done

# power-on clear: each corner at both temperature ends with each VREF case,
# two runs at a time, then the table of every run of the list, which fails
# on a run that is lost, stopped at a try or off a target of the block
por:
	$(PYTHON) -m meas.por --jobs | xargs -P 2 -L 1 sh -c 'folder=$(REVIEW)/$$5; rm -rf $$folder; mkdir -p $$folder; \
	  $(PYTHON) -m meas.deck benches/blocks/por.sp --corner $$0 --process $$1 --vdd $$2 --temp $$3 \
	    --param vrefcase=$$4 --run $$folder > $$folder/figures.txt 2>&1; echo $$? > $$folder/status'
	$(PYTHON) -m meas.por $(REVIEW)

# the drawn core: Magic draws it from layout/core.tcl into build/gds, the
# own rule script measures it, signoff matches and extracts it, and the
# whole oscillator runs on the extracted netlist
GDS := build/gds
MAGIC = magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_TCL := $(wildcard layout/*.tcl)

$(GDS)/core.gds: $(LAYOUT_TCL) layout/extblock.py
	rm -rf $(GDS) && mkdir -p $(GDS)
	cd $(GDS) && $(MAGIC) $(CURDIR)/layout/core.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -n 20 $(GDS)/magic.log; exit 1; }
	test -s $(GDS)/core.raw.gds || { grep -i error $(GDS)/magic.log | head; exit 1; }
	$(PYTHON) layout/extblock.py $(GDS)/core.raw.gds --out $@

gds: $(GDS)/core.gds

rules: gds
	$(PYTHON) layout/rules.py $(GDS)/core.gds core

layout-plot: gds
	$(PYTHON) layout/plot.py $(GDS)/core.gds doc/layout.png

layout: gds rules
	signoff extract signoff/core.toml core
	signoff run signoff/core.toml
	signoff sim signoff/agrin_tick.toml osc --corner tt --samples 0

# the Verilog-A model, and its fit and comparison at one corner
$(OSDI): model/agrin_tick.va
	mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 && ! grep -qi error $(@D)/openvaf.log \
	  || { cat $(@D)/openvaf.log; rm -f $@; exit 1; }

model: rtl gds $(OSDI)
	$(call check_corner,$(CORNER))
	signoff sim signoff/agrin_tick.toml model --corner $(CORNER)

# the extracted core for runs outside signoff
build/extracted/core.spice: $(GDS)/core.gds
	signoff extract signoff/core.toml core

# signed error terms from model fits at every corner and point of the range
# row, against the sign-off run's figures (build/signoff/agrin_tick)
budget: build/extracted/core.spice $(OSDI)
	$(PYTHON) -m design.budget --jobs 3

# doc/datasheet.md and its plots, from the same sign-off run, model fits and
# own whole-circuit runs; matplotlib draws the plots
datasheet: rtl build/extracted/core.spice $(OSDI) layout-plot
	$(PYTHON) -m doc.datasheet --jobs 3

clean:
	rm -rf build
