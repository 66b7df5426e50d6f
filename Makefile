PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CORNER ?= tt
VDD ?=
TEMP ?=
RUN := build/run
REVIEW := build/review
CTRL_PORTS := en clk nocur trim coarse fine ready eni enib

point_args = --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))
check_corner = $(PYTHON) -m meas.deck --check --corner $(1)
deck = $(PYTHON) -m meas.deck $(1) --corner $(2) $(3) --run $(4)

.PHONY: all rtl string typ point trim trim-check mc test logic pytest signoff review \
	mirror-compliance mirror-headroom latch-delay ramp-start latch-powerup outbuf-edge comp-delay \
	en-fall push-terms \
	vtoi-dc startup-kick rstring-tc power-ramp vref-loss en-low duty-ends \
	budget layout model datasheet clean

all: rtl

# logic, synthesised to kit cells and written as SPICE
build/rtl/typ.lib:
	mkdir -p build/rtl
	cp $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib $@

build/rtl/osc_ctrl.json: rtl/osc_ctrl.sv rtl/synth.ys build/rtl/typ.lib
	yosys -q -l build/rtl/synth.log -s rtl/synth.ys

build/rtl/osc_ctrl.spice: build/rtl/osc_ctrl.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $@ --ports "$(CTRL_PORTS)"

rtl: build/rtl/osc_ctrl.spice

# the trim string is generated; the committed copy must match its generator
string:
	$(PYTHON) ip/gen_rstring.py
	git diff --exit-code ip/rstring.spice

# whole oscillator
typ:
	$(call check_corner,tt)
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.whole osc --corner tt --run $(RUN)/typ

point:
	$(call check_corner,$(CORNER))
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.whole osc $(point_args) --run $(RUN)/point-$(CORNER)

trim:
	$(call check_corner,$(CORNER))
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.whole trim --corner $(CORNER) --run $(RUN)/trim-$(CORNER)

# the search's code against full runs of the codes around it
trim-check:
	$(call check_corner,$(CORNER))
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.whole trim-check --corner $(CORNER) --run $(RUN)/trim_check-$(CORNER)

mc:
	$(call check_corner,$(CORNER))
	$(MAKE) --no-print-directory rtl
	$(PYTHON) -m meas.mc --corner $(CORNER) --run $(RUN)/mc-$(CORNER)

# tests and sign-off, as CI runs them
test: rtl string pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(PYTHON) -m meas.repeats build/signoff || status=1; \
	echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

# own benches for the design review, recorded in doc/design_review.rst
review: mirror-compliance mirror-headroom latch-delay ramp-start latch-powerup en-low power-ramp vref-loss \
	duty-ends en-fall

mirror-compliance:
	$(call deck,benches/blocks/mirror_compliance.sp,ss_cold,,$(REVIEW)/mirror_compliance-ss_cold)
	$(call deck,benches/blocks/mirror_compliance.sp,tt,--temp -40 --vdd 1.08,$(REVIEW)/mirror_compliance-tt_cold)

# whole circuit over whole periods, at code 28 and at the code that the trim
# search takes at each corner (7 at ss_cold, 28 at tt)
mirror-headroom: rtl
	status=0; for point in "ss_cold 7" "ss_cold 28" "tt 28 --temp -40 --vdd 1.08"; do \
	  set -- $$point; corner=$$1; code=$$2; shift 2; run=$(REVIEW)/mirror_headroom-$$corner$${1:+_cold}-$$code; \
	  $(PYTHON) -m meas.deck benches/mirror_headroom.sp --corner $$corner --param code=$$code "$$@" --run $$run \
	    && $(PYTHON) -m meas.post headroom $$run || status=1; \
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

en-low: rtl
	status=0; for corner in ff_hot ss_cold; do for q in 0 1; do for seta in 0 1; do for setb in 0 1; do \
	  $(PYTHON) -m meas.deck benches/review/en_low.sp --corner $$corner --param qstart=$$q \
	    --param seta=$$seta --param setb=$$setb --run $(REVIEW)/en_low-$$corner-$$q$$seta$$setb || status=1; \
	done; done; done; done; exit $$status

power-ramp: rtl
	status=0; for corner in ss_cold ff_hot; do for rise in 10u 1m; do \
	  $(call deck,benches/review/power_ramp.sp,$$corner,--param rise=$$rise,$(REVIEW)/power_ramp-$$corner-$$rise) \
	    && $(PYTHON) -m meas.post power_ramp $(REVIEW)/power_ramp-$$corner-$$rise || status=1; \
	done; done; exit $$status

vref-loss: rtl
	$(call deck,benches/review/vref_loss.sp,tt,,$(REVIEW)/vref_loss-tt)
	$(PYTHON) -m meas.post vref_loss $(REVIEW)/vref_loss-tt

# EN falling at ten phases of one period at tt (code 28, period near 64 ns)
en-fall: rtl
	status=0; for phase in 0 1 2 3 4 5 6 7 8 9; do \
	  $(call deck,benches/review/en_fall.sp,tt,--param tfall=$$(( 400 + 64 * phase / 10 ))n,$(REVIEW)/en_fall-$$phase) \
	    && $(PYTHON) -m meas.review en_fall $(REVIEW)/en_fall-$$phase || status=1; \
	done; exit $$status

duty-ends: rtl
	status=0; for corner in ss_cold ff_hot; do for code in 0 63; do \
	  $(PYTHON) -m meas.whole osc --corner $$corner --code $$code --run $(REVIEW)/duty-$$corner-$$code || status=1; \
	done; done; exit $$status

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

# block benches
comp-delay outbuf-edge vtoi-dc startup-kick rstring-tc:
	for corner in tt ss_cold ff_hot; do \
	  $(call deck,benches/blocks/$(subst -,_,$@).sp,$$corner,,$(RUN)/$@-$$corner) || exit 1; \
	done

# later parts of the specification
budget layout model datasheet:
	@echo "make $@: not built yet" >&2; exit 1

clean:
	rm -rf build
