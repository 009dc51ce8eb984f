CORNER ?= tt

# a failed xschem run leaves a partial netlist that the next make would accept
.DELETE_ON_ERROR:

CELLS := refbuf pfd cp v2i dac ring div outbuf acqcmp
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
NETLISTS := $(CELLS:%=$(BUILD)/netlists/%.spice) $(BUILD)/netlists/kitcells.spice
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/mdll.toml

.PHONY: all setup netlists loop loop-crossing loop-behavioural acquire pump model model-case model-step test logic corners wireload crossings margins plots clean

all: netlists

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder even in batch mode
$(BUILD)/netlists/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

$(BUILD)/netlists/kitcells.spice: tools/kitcells.py | $(VENV)/.done
	@mkdir -p $(@D)
	$(PYTHON) tools/kitcells.py --out $@

loop: setup netlists
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the loop where the injected path's skew is largest: slow devices, cold and low supply; the loop is
# slow there, so its window comes 80 cycles after the pump's first edge
LOOP_CROSSING_OUT := $(BUILD)/loop-crossing
loop-crossing: setup netlists
	echo "signoff sim of loop at ss, -40 C, 0.665 V, window 80 cycles after the pump, on commit $$(git rev-parse --short HEAD)" > $(LOOP_CROSSING_OUT).run
	signoff sim benches/crossing.toml loop --corner ss --at temp=-40 --at vdd=0.665 --at after_step=80 --out $(LOOP_CROSSING_OUT)

acquire: setup netlists
	signoff sim benches/acquire.toml loop --corner $(CORNER) --at acquire=1

pump: setup netlists
	signoff sim benches/blocks.toml pump --corner $(CORNER)

# the model bench fits the loop model at the corner; model-case also writes tests/cases/model_$(CORNER).json
model: setup netlists
	signoff sim $(CONFIG) model --corner $(CORNER)

model-case: setup netlists
	signoff sim $(CONFIG) model --corner $(CORNER) --at write_case=1

model-step: setup netlists
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural: setup
	$(PYTHON) benches/loop_behavioural.py $(BUILD)/loop_behavioural

logic: setup
	signoff sim $(CONFIG) logic

corners: setup netlists
	signoff run $(CONFIG)

# the doubled run and the crossings go on to doc/margins.md even when a row misses, and make then
# fails with the run's status
WIRELOAD_BENCHES := ring skew pfdsign div loop model outbuf comparator
CROSSING_BENCHES := ring skew div pfdsign outbuf comparator
WIRELOAD_OUT := $(BUILD)/wireload
CROSSINGS_OUT := $(BUILD)/crossings
BASE := $(BUILD)/signoff/mdll
CROSSINGS := slow-cold:ss:temp=-40 fast-hot:ff:temp=125,vdd=0.665 ss-passives-low:ss:cscale=0.85,rscale=0.8 \
  ff-passives-high:ff:cscale=1.15,rscale=1.2

wireload: setup netlists
	echo "signoff sim of $(WIRELOAD_BENCHES) with wscale = 2 on commit $$(git rev-parse --short HEAD)" > $(WIRELOAD_OUT).run
	signoff sim $(CONFIG) $(WIRELOAD_BENCHES) --corner tt,ss,ff --at wscale=2 --out $(WIRELOAD_OUT); \
	status=$$?; $(MAKE) margins || exit 1; exit $$status

# the crossings run side by side, each with its benches side by side
crossings: setup netlists
	@mkdir -p $(CROSSINGS_OUT)
	echo "signoff sim of $(CROSSING_BENCHES) at each crossing on commit $$(git rev-parse --short HEAD)" > $(CROSSINGS_OUT)/run.txt
	pids=""; \
	for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; settings=$${rest#*:}; \
	  ats=$$(echo $$settings | tr ',' ' ' | sed 's/[^ ]*/--at &/g'); \
	  signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner $$corner $$ats --out $(CROSSINGS_OUT)/$$name \
	    > $(CROSSINGS_OUT)/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	tail -n 3 $(CROSSINGS_OUT)/*.log; \
	$(MAKE) margins || exit 1; exit $$status

# every doubled run names itself in $(BUILD)/wireload*.run and every crossing run in its run.txt, so
# benches added later can run on their own beside an earlier run
margins: setup
	@test -d $(BASE)/spec || { echo "no whole sign-off run in $(BASE), run make corners first"; exit 1; }
	@ls $(BUILD)/wireload*.run > /dev/null 2>&1 || { echo "no doubled run in $(BUILD)/wireload*, run make wireload first"; exit 1; }
	set -- --base $(BASE)/spec --base-run "$${BASE_RUN:-the whole sign-off run in $(BASE)}"; \
	for f in $(BUILD)/wireload*.run; do \
	  set -- "$$@" --doubled "$${f%.run}/spec" --doubled-run "$$(cat $$f)"; \
	done; \
	for f in $(BUILD)/crossings*/*/spec; do \
	  [ -d $$f ] && set -- "$$@" --crossing "$$(basename $$(dirname $$f))" "$$f"; \
	done; \
	runs=$$(cat $(BUILD)/crossings*/run.txt 2>/dev/null | paste -sd ';' | sed 's/;/ and /g'); \
	[ -n "$$runs" ] && set -- "$$@" --crossing-run "$$runs"; \
	$(PYTHON) tools/margins.py --config signoff/mdll.limits.toml $(CONFIG) "$$@" --out doc/margins.md

test: setup netlists
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run.sh

# the committed plots in doc/ come from the last whole sign-off run
plots: setup
	$(PYTHON) doc/plots.py $(BUILD)/signoff/mdll

clean:
	rm -rf $(BUILD)
